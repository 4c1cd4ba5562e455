#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump_run_test.py : known answers for the pump sign bench
# ------------------------------------------------------------------------------------------------
import cmath
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pump_run  # noqa: E402
from pump_run import RunError  # noqa: E402

from checks import check, raises, finish  # noqa: E402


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
check("leading edge on the period", all(abs(min(r, d) - (i + 0.5) * pump_run.TREF) < 1e-15 for i, (r, d) in enumerate(zip(ref, div))))
check("offsets kept", all(abs(d - r - o) < 1e-15 for r, d, (o, _) in zip(ref[k:], div[k:], plan)))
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
check("settling before pulses", all(plan[i][1] in ("settle", "lock") for i in range(len(plan))
                                    if i == 0 or plan[i - 1][0] != plan[i][0]))
check("lock cycles last, at the mid code", plan[-pump_run.LOCK_CYCLES:] == [(pump_run.TRIM, "lock")] * pump_run.LOCK_CYCLES
      and all(kind != "lock" for _, kind in plan[:-pump_run.LOCK_CYCLES]))
check("ref and div together in lock", all(ref[k0 + i] == div[k0 + i] for i, (_, kind) in enumerate(plan) if kind == "lock"))
t0, t1, edge = pump_run.lock_window()
check("lock window holds the last edges alone", t0 < ref[-1] == edge < t1 and ref[-2] < t0 and abs(t1 - t0 - pump_run.TREF) < 1e-15)
check("lock window before the run's end", t1 < pump_run.pulse_reads()[-1] + 0.1 * pump_run.TREF)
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

# seeded offsets
cells = (".subckt cp a b\nNup0 a b vdd vdd pmos_slvt nfin=2\nnsd1 a b 0 0 nmos_slvt nfin=1\n.ends cp\n"
         ".subckt bias x\nRb x 0 1k\n.ends bias\n")
check("device names", pump_run.device_names(cells, "cp") == ["nup0", "nsd1"])
check("block with no transistor refused", raises(pump_run.device_names, cells, "bias"))
check("missing block refused", raises(pump_run.device_names, cells, "pfd"))
devices = [f"d{k}" for k in range(4000)]
draw = pump_run.threshold_offsets(3, devices)
check("offsets repeat with their seed", draw == pump_run.threshold_offsets(3, devices))
check("seeds differ", draw != pump_run.threshold_offsets(4, devices))
sigma = (sum(v * v for v in draw.values()) / len(draw)) ** 0.5
check("offset sigma 20 mV", abs(sigma - 0.020) < 0.001)
check("offset mean zero", abs(sum(draw.values()) / len(draw)) < 0.001)
check("offset raises the threshold", pump_run.alter_lines({"xcp.nup0": 0.01}, "xcore.")
      == ["alter @n.xcore.xcp.nup0[delvtrand] = -1.000000e-02"])
offsets = pump_run.seed_offsets({1: 110.0, 2: 90.0}, {1: -100.0, 2: -100.0})
check("offset of a strong up", abs(offsets[1] - 10 / 105 * 100) < 1e-9)
check("offset of a weak up", abs(offsets[2] + 10 / 95 * 100) < 1e-9)
offsets = pump_run.seed_offsets({2: 90.0, 1: 110.0}, {2: -100.0, 1: -100.0})
check("offsets in either order", abs(offsets[1] - 10 / 105 * 100) < 1e-9 and offsets[2] < 0)
check("seeds must match", raises(pump_run.seed_offsets, {1: 100.0}, {2: -100.0}))
check("down must flow", raises(pump_run.seed_offsets, {1: 100.0}, {1: 100.0}))
check("up must flow", raises(pump_run.seed_offsets, {1: 0.0}, {1: -100.0}))

# vectors and the trim table
log = "up_c0_ua = 1.5 2.5 3.5\ndn_c0_ua = 1 2\nx = 1 q 3\nz = 1 2 3\nz = 1 2 3\n"
check("vector read", pump_run.read_vector(log, "up_c0_ua", 3, 0, 10) == [1.5, 2.5, 3.5])
check("quoted vector read", pump_run.read_vector('"v = 1 2"\n', "v", 2, 0, 10) == [1.0, 2.0])
check("short vector refused", raises(pump_run.read_vector, log, "dn_c0_ua", 3, 0, 10))
check("garbled vector refused", raises(pump_run.read_vector, log, "x", 3, 0, 10))
check("repeated vector refused", raises(pump_run.read_vector, log, "z", 3, 0, 10))
check("vector out of range refused", raises(pump_run.read_vector, log, "up_c0_ua", 3, 0, 3))
check("missing vector refused", raises(pump_run.read_vector, log, "dn_c1_ua", 3, 0, 10))
vctrls = [0.2, 0.35, 0.5]
iup = {0: [40.0, 40.0, 40.0], 1: [45.0, 44.0, 46.0], 2: [90.0, 80.0, 70.0]}
idn = {0: [-40.0, -40.0, -40.0], 1: [-44.0, -44.0, -44.0], 2: [-80.0, -80.0, -70.0]}
table = pump_run.trim_table(vctrls, iup, idn)
check("icp is the mean", abs(table["rows"][1, 0.2]["icp"] - 44.5) < 1e-12)
check("ratio at each voltage", abs(table["ratios"][0.2] - 85 / 40) < 1e-12 and abs(table["ratios"][0.5] - 70 / 40) < 1e-12)
check("least ratio and its voltage", abs(table["ratio"] - 70 / 40) < 1e-12 and table["ratio_vctrl"] == 0.5)
check("largest step", abs(table["step_max"] - (85 / 44.5 - 1) * 100) < 1e-9)
check("smallest step", abs(table["step_min"] - (44 / 40 - 1) * 100) < 1e-9)
check("worst mismatch and where", table["worst"] == (2, 0.2) and abs(table["mismatch"] - 10 / 85 * 100) < 1e-9)
check("worst at each voltage", abs(table["by_vctrl"][0.35]) < 1e-12 and table["by_vctrl"][0.5] > 0)
low = pump_run.trim_table(vctrls, {c: [-x for x in v] for c, v in idn.items()},
                          {c: [-x for x in v] for c, v in iup.items()})
check("worst mismatch of a weak up", low["worst"] == (2, 0.2) and abs(low["mismatch"] + 10 / 85 * 100) < 1e-9)
check("table without code 0 refused", raises(pump_run.trim_table, vctrls, {1: iup[1], 2: iup[2]}, {1: idn[1], 2: idn[2]}))
check("table with a short code refused", raises(pump_run.trim_table, vctrls, {**iup, 1: iup[1][:2]}, idn))
check("table with a dead down refused", raises(pump_run.trim_table, vctrls, iup, {**idn, 1: [-44.0, 0.0, -44.0]}))

# overlap
check("overlap of equal pulses", abs(pump_run.overlap(1.0, 3.0, 1.5, 3.5) - 1.5) < 1e-12)
check("overlap either way", abs(pump_run.overlap(1.5, 3.5, 1.0, 3.0) - 1.5) < 1e-12)
check("overlap of apart pulses is negative", pump_run.overlap(1.0, 2.0, 3.0, 4.0) < 0)
check("fall before rise refused", raises(pump_run.overlap, 3.0, 1.0, 1.0, 3.0))
cycles = pump_run.overlap_cycles()
ref, div = pump_run.pulse_edges()
check("overlap cycle of every code", [c for c, _ in cycles] == list(range(8)))
check("overlap windows hold ref and div together", all(
    any(start < r < start + pump_run.TREF / 2 and r == d for r, d in zip(ref, div)) for _, start in cycles))

# ring gain
step = 1.06
check("nearest band", pump_run.nearest_band((4, 11), (4e9, 4e9 * step ** 7), 4e9 * step ** 3.2) == 7)
check("nearest band below", pump_run.nearest_band((4, 11), (4e9, 4e9 * step ** 7), 4e9 / step ** 2) == 2)
check("bands out of order refused", raises(pump_run.nearest_band, (4, 11), (5e9, 4e9), 4.5e9))
f = lambda v: 4e9 + 2e9 * (v - 0.35) + 1e9 * (v - 0.35) ** 2
vlock, gain = pump_run.curve_gain((0.25, 0.35, 0.45), [f(v) for v in (0.25, 0.35, 0.45)], f(0.40))
check("lock voltage on a bowed curve", abs(vlock - 0.40) < 1e-9)
check("local gain on a bowed curve", abs(gain - 2.1e9) < 1)
vlock, gain = pump_run.curve_gain((0.25, 0.35, 0.45), [4e9 - 2e8, 4e9, 4e9 + 2e8], 4.1e9)
check("gain of a line", abs(gain - 2e9) < 1 and abs(vlock - 0.40) < 1e-9)
check("curve below the target refused", raises(pump_run.curve_gain, (0.25, 0.35, 0.45), [1e9, 1.1e9, 1.2e9], 5e9))
check("falling curve refused", raises(pump_run.curve_gain, (0.25, 0.35, 0.45), [4.2e9, 4e9, 3.8e9], 4.1e9))
check("two points refused", raises(pump_run.curve_gain, (0.25, 0.45), [4e9, 4.2e9], 4.1e9))

# first harmonic, filter and spur
T = pump_run.TREF
grid = sorted({k * T / 997 * 2.3 % (3 * T) for k in range(4000)} | {0.0, 3 * T})
wave = [2e-6 * math.cos(2 * math.pi * t / T + 0.7) + 5e-6 for t in grid]
h = pump_run.first_harmonic(grid, wave, 0.8 * T, T)
check("harmonic of a cosine", abs(abs(h) - 2e-6) < 2e-9)
check("phase of a cosine", abs(cmath.phase(h) - 0.7) < 1e-3)
check("no harmonic of a constant", abs(pump_run.first_harmonic(grid, [1.0] * len(grid), 0.8 * T, T)) < 1e-5)
# a 20 ps pulse of 50 uA at 1.5 T, 1 fC
pulse_t = [0.0, 1.5 * T - 1e-15, 1.5 * T, 1.5 * T + 20e-12, 1.5 * T + 20e-12 + 1e-15, 3 * T]
pulse_i = [0.0, 0.0, 50e-6, 50e-6, 0.0, 0.0]
check("charge of a pulse", abs(pump_run.window_integral(pulse_t, pulse_i, T, 2 * T, lambda t: 1.0) - 1e-15) < 1e-18)
h = pump_run.first_harmonic(pulse_t, pulse_i, T, T)
check("harmonic of a short pulse", abs(abs(h) - 2 * 1e-15 / T) < 0.01 * 2 * 1e-15 / T)
check("window past the trace refused", raises(pump_run.window_integral, pulse_t, pulse_i, 2.5 * T, 3.5 * T, lambda t: 1.0))
z = pump_run.filter_impedance(1e3, 1.0, 1 / (2 * math.pi * 1e6 * 1e3), 1e6)
check("filter of R and C2 at its corner", abs(abs(z) - 1e3 / math.sqrt(2)) < 1e-3 * 1e3)
z = pump_run.filter_impedance(1.9e3, 120e-12, 6e-12, 300e6)
check("filter at fref near C2", abs(abs(z) - 1 / (2 * math.pi * 300e6 * 6e-12)) < 0.01 * abs(z))
ripple = pump_run.settled_ripple(h, 1e-15, 1.5 * T + 10e-12, T, 1.0)
check("a net charge at the edge leaves no ripple", abs(ripple) < 1e-3 * abs(h))
check("spur of a known ripple", abs(pump_run.spur_dbc(2e9, 1e-4, 3e8) - 20 * math.log10(1 / 3000)) < 1e-9)
check("spur rises 6 dB with the ripple", abs(pump_run.spur_dbc(2e9, 2e-4, 3e8) - pump_run.spur_dbc(2e9, 1e-4, 3e8) - 20 * math.log10(2)) < 1e-9)
check("no spur of no ripple", raises(pump_run.spur_dbc, 2e9, 0.0, 3e8))

# wave file
folder = Path(tempfile.mkdtemp())
good = folder / "good.txt"
good.write_text(" time i(v.xcore.vmeter) v(vctrl)\n 0 1e-6 0.35\n 1e-10 2e-6 0.35\n 2e-10 0 0.351\n")
rows = pump_run.read_wave(good, ["i(v.xcore.vmeter)", "v(vctrl)"])
check("wave read", len(rows) == 3 and rows[1] == [1e-10, 2e-6, 0.35])
bad = folder / "bad.txt"
bad.write_text(" time i(v.xcore.vmeter) v(vctrl)\n 0 1e-6 0.35\n 1e-10 2e-6\n 2e-10 0 0.351\n")
check("short row refused", raises(pump_run.read_wave, bad, ["i(v.xcore.vmeter)", "v(vctrl)"]))
bad.write_text(" time i(v.xcore.vmeter) v(vctrl)\n 0 1e-6 0.35\n 1e-10 x 0.35\n 2e-10 0 0.351\n")
check("garbled row refused", raises(pump_run.read_wave, bad, ["i(v.xcore.vmeter)", "v(vctrl)"]))
bad.write_text(" time v(vctrl)\n 0 0.35\n 1e-10 0.35\n 2e-10 0.351\n")
check("wrong columns refused", raises(pump_run.read_wave, bad, ["i(v.xcore.vmeter)", "v(vctrl)"]))
bad.write_text(" time i(v.xcore.vmeter) v(vctrl)\n 0 1e-6 0.35\n 2e-10 2e-6 0.35\n 1e-10 0 0.351\n")
check("backward time refused", raises(pump_run.read_wave, bad, ["i(v.xcore.vmeter)", "v(vctrl)"]))
check("missing wave refused", raises(pump_run.read_wave, folder / "none.txt", ["v(vctrl)"]))

# metered core
core = ".subckt pll_core a vctrl\nxpfd a b pfd\nxcp a b vctrl cp\nxlpf vctrl c lpf\n.ends pll_core\n"
metered = pump_run.metered_core(core)
check("meter between pump and vctrl", "xcp a b vcp cp" in metered and "Vmeter vcp vctrl 0" in metered
      and metered.index("Vmeter") < metered.index(".ends"))
check("core without a pump refused", raises(pump_run.metered_core, core.replace("xcp", "xcq")))

finish("pump_run_test")
