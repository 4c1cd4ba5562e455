#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump_run_test.py : known answers for the pump sign bench
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pump_run  # noqa: E402
from pump_run import RunError  # noqa: E402

failures = 0


def check(name, ok):
    global failures
    if not ok:
        failures += 1
        print(f"FAIL {name}")


def raises(function, *args):
    try:
        function(*args)
    except RunError:
        return True
    return False


# net charge, each capacitor with its own node
q = pump_run.net_charge(120e-12, 6e-12, 1e-4, 2e-4)
check("charge of a rise", abs(q - 13.2e-15) < 1e-18)
q = pump_run.net_charge(120e-12, 6e-12, -1e-4, -2e-4)
check("charge of a fall", abs(q + 13.2e-15) < 1e-18)
q = pump_run.net_charge(120e-12, 6e-12, 0.0, 2e-4)
check("charge on C2 alone", abs(q - 1.2e-15) < 1e-18)

# wrong signs, in both orders
good  = [(200e-12, 11e-15), (-200e-12, -11e-15), (20e-12, 1e-15), (-20e-12, -1e-15)]
wrong = [(200e-12, -11e-15), (-20e-12, 0.4e-15), (20e-12, 0.0)]
check("no wrong sign", pump_run.wrong_signs(good) == 0)
check("three wrong signs", pump_run.wrong_signs(good + wrong) == 3)
check("three wrong signs reversed", pump_run.wrong_signs(list(reversed(wrong + good))) == 3)
check("every sign wrong", pump_run.wrong_signs([(o, -c) for o, c in good]) == 4)
check("no phase error refused", raises(pump_run.wrong_signs, [(0.0, 1e-15)]))

# printed values
log = "tran_end = 6.5e-08\nc1_w0a = 0.35\nc2_w0a = 1e+09\nc1_w0b = 0.3x5\nc2_w0b = 0.35\nc2_w0b = 0.36\n"
check("value read", abs(pump_run.read_value(log, "tran_end", 0, 1) - 6.5e-8) < 1e-20)
check("value read in range", pump_run.read_value(log, "c1_w0a", -0.1, 0.8) == 0.35)
check("missing value refused", raises(pump_run.read_value, log, "c1_w1a", -0.1, 0.8))
check("failed meas refused", raises(pump_run.read_value, log, "c2_w0a", -0.1, 0.8))
check("garbled value refused", raises(pump_run.read_value, log, "c1_w0b", -0.1, 0.8))
check("repeated value refused", raises(pump_run.read_value, log, "c2_w0b", -0.1, 0.8))
check("nan refused", raises(pump_run.read_value, "x = nan\n", "x", -0.1, 0.8))

# edges and windows
ref, div = pump_run.edge_times()
plan     = pump_run.comparisons()
k        = pump_run.PRECHARGE
check("ref leads on a positive offset", plan[0][0] > 0 and div[k] - ref[k] > 0)
check("ref lags on a negative offset", plan[pump_run.CYCLES][0] < 0 and div[k + pump_run.CYCLES] < ref[k + pump_run.CYCLES])
spans = pump_run.windows()
check("measured comparisons", len(spans) == 4 * (pump_run.CYCLES - pump_run.IGNORED))
check("first cycles ignored", spans[0][1] > ref[k + pump_run.IGNORED - 1] + pump_run.TREF / 2)
check("windows apart", all(a[2] < b[1] for a, b in zip(spans, spans[1:])))
check("windows hold both edges", all(
    any(s[1] < r < s[2] and s[1] < d < s[2] for r, d in zip(ref, div)) for s in spans))

# precharge taps
check("tap at the bottom", pump_run.tap_code(0.10, 0.7) == 0)
check("tap at the top", pump_run.tap_code(0.60, 0.7) == 127)
for vdd in (0.665, 0.7, 0.735):
    for v in (0.25, 0.35, 0.45):
        step = vdd * 3 / 7 / 127
        check(f"nearest tap to {v} at {vdd}",
              abs(pump_run.tap_voltage(pump_run.tap_code(v, vdd), vdd) - v) <= step / 2 + 1e-12)

# pulse plan and edges
plan = pump_run.pulse_plan()
ref, div = pump_run.pulse_edges()
k0 = pump_run.PULSE_PRECHARGE
check("every code in the plan", sorted({c for c, _ in plan}) == list(range(8)))
check("settling before pulses", all(plan[i][1] == "settle" for i in range(len(plan))
                                    if i == 0 or plan[i - 1][0] != plan[i][0]))
lead = [div[k0 + i] - ref[k0 + i] for i in range(len(plan))]
check("ref leads by the width on up pulses", all(abs(d - pump_run.PULSE_WIDTH) < 1e-15
                                                 for d, (_, kind) in zip(lead, plan) if kind == "up"))
check("div leads by the width on down pulses", all(abs(d + pump_run.PULSE_WIDTH) < 1e-15
                                                   for d, (_, kind) in zip(lead, plan) if kind == "down"))
check("ref and div together while settling", all(d == 0 for d, (_, kind) in zip(lead, plan) if kind == "settle"))
reads = pump_run.pulse_reads()
check("one read more than cycles", len(reads) == len(plan) + 1)
check("each cycle's edges between its reads", all(
    reads[i] < min(ref[k0 + i], div[k0 + i]) and max(ref[k0 + i], div[k0 + i]) + 0.5e-9 < reads[i + 1]
    for i in range(len(plan))))
trim = pump_run.trim_pwl(2, 0.7)
check("trim bit 2 rises once", trim.count(" 0.7") == 1 and trim.startswith("Vl_trim2"))

# pulse table, mismatch and worst
cycles = [(0, "settle"), (0, "up"), (0, "up"), (0, "down"), (0, "down"),
          (1, "settle"), (1, "up"), (1, "up"), (1, "down"), (1, "down")]
charges = [0.1e-15, 11e-15, 12e-15, -10e-15, -10e-15,
           -0.2e-15, 20e-15, 20e-15, -21e-15, -20e-15]
table = pump_run.pulse_table(cycles, charges)
check("up charge is the last up pulse", abs(table[0]["up"] - 12e-15) < 1e-21)
check("down charge is positive", abs(table[0]["down"] - 10e-15) < 1e-21)
check("zero charge kept", abs(table[1]["zero"] + 0.2e-15) < 1e-21)
check("mismatch of code 0", abs(table[0]["mismatch"] - 2 / 11 * 100) < 1e-9)
check("mismatch of code 1", abs(table[1]["mismatch"]) < 1e-9)
check("drift of code 0", abs(table[0]["drift"] - 1 / 12 * 100) < 1e-9)
check("drift of code 1", abs(table[1]["drift"] - 1 / 20 * 100) < 1e-9)
check("mismatch sign", pump_run.mismatch_pct(9, 11) < 0 < pump_run.mismatch_pct(11, 9))
check("mismatch over the mean", abs(pump_run.mismatch_pct(3, 1) - 100) < 1e-12)
check("worst keeps its sign", pump_run.worst([1.0, -3.0, 2.0]) == -3.0)
check("worst in reverse", pump_run.worst([2.0, -3.0, 1.0]) == -3.0)
check("worst positive", pump_run.worst([-1.0, 3.0]) == 3.0 and pump_run.worst([3.0, -1.0]) == 3.0)
check("no worst of nothing", raises(pump_run.worst, []))
check("short charge list refused", raises(pump_run.pulse_table, cycles, charges[:-1]))
check("no wrong pulse", all(row["wrong"] == 0 for row in table.values()))
flipped = pump_run.pulse_table(cycles, charges[:1] + [-11e-15] + charges[2:8] + [0.0] + charges[9:])
check("wrong pulses counted", flipped[0]["wrong"] == 1 and flipped[1]["wrong"] == 1)
swapped = pump_run.pulse_table(cycles, [-q for q in charges])
check("every pulse wrong when swapped", all(row["wrong"] == 4 for row in swapped.values()))
check("cancelling charges refused", raises(pump_run.mismatch_pct, 10e-15, -10e-15))
check("single pulse refused", raises(pump_run.pulse_table, cycles[:4], charges[:4]))
check("empty last pulse refused", raises(pump_run.pulse_table, cycles, charges[:2] + [0.0] + charges[3:]))

print(f"pump_run_test failures = {failures}")
sys.exit(1 if failures else 0)
