#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bias_run_test.py : known answers for the bias tap bench
# ------------------------------------------------------------------------------------------------
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bias_run  # noqa: E402
from bias_run import RunError  # noqa: E402

from checks import check, raises, finish  # noqa: E402


# ================================================================================================
# Settling time
# ================================================================================================
# exponential steps both ways, 10 ns time constant, to 1 % of a 0.3 V step
tau   = 10e-9
times = [k * 0.05e-9 for k in range(4001)]
rise  = [0.3 * (1 - math.exp(-t / tau)) for t in times]
fall  = [0.3 * math.exp(-t / tau) for t in times]
known = tau * math.log(100)
got   = bias_run.settle_time(times, rise, 0.0, 200e-9, 0.3, 3e-3)
check("rising exponential", abs(got - known) < 1e-3 * known)
got   = bias_run.settle_time(times, fall, 0.0, 200e-9, 0.0, 3e-3)
check("falling exponential", abs(got - known) < 1e-3 * known)
got   = bias_run.settle_time(times, rise, 10e-9, 200e-9, 0.3, 3e-3)
check("time counted from the step", abs(got - (known - 10e-9)) < 1e-3 * known)

# a ring: it leaves the band last on its way down from the overshoot
ring = [0.0, 1.2, 0.95, 1.0, 1.0]
at   = [0.0, 1.0, 2.0, 3.0, 4.0]
check("last exit of a ring", abs(bias_run.settle_time(at, ring, 0.0, 4.0, 1.0, 0.1) - 1.4) < 1e-12)
check("last exit below", abs(bias_run.settle_time(at, [2.0, 0.8, 1.05, 1.0, 1.0], 0.0, 4.0, 1.0, 0.1)
                             - 1.4) < 1e-12)
check("unsettled gives the window", bias_run.settle_time(at, [0.0, 0.5, 0.7, 0.8, 0.85], 0.0, 4.0, 1.0,
                                                         0.1) == 4.0)
check("never outside", bias_run.settle_time(at, [1.0, 1.05, 0.95, 1.0, 1.0], 0.0, 4.0, 1.0, 0.1) == 0.0)
check("empty window refused", raises(bias_run.settle_time, at, ring, 5.0, 6.0, 1.0, 0.1))

# ================================================================================================
# Overshoot
# ================================================================================================
check("rising overshoot", abs(bias_run.overshoot(at, ring, 0.0, 4.0, 1.0, True) - 0.2) < 1e-12)
check("no overshoot rising", bias_run.overshoot(at, [0.0, 0.5, 0.9, 1.0, 1.0], 0.0, 4.0, 1.0, True) == 0.0)
down = [1.0, -0.1, 0.05, 0.0, 0.0]
check("falling overshoot", abs(bias_run.overshoot(at, down, 0.0, 4.0, 0.0, False) - 0.1) < 1e-12)
check("direction matters", abs(bias_run.overshoot(at, down, 0.0, 4.0, 0.0, True) - 1.0) < 1e-12)
check("window only", bias_run.overshoot(at, ring, 2.0, 4.0, 1.0, True) == 0.0)

# ================================================================================================
# Average
# ================================================================================================
ramp = [2.0 * t for t in at]
check("mean of a ramp", abs(bias_run.average(at, ramp, 0.0, 4.0) - 4.0) < 1e-12)
check("mean of a part", abs(bias_run.average(at, ramp, 1.0, 3.0) - 4.0) < 1e-12)
check("mean of a step", abs(bias_run.average(at, [0.0, 0.0, 1.0, 1.0, 1.0], 0.0, 4.0) - 0.625) < 1e-12)
check("single sample refused", raises(bias_run.average, at, ramp, 1.0, 1.5))

# ================================================================================================
# Tap line
# ================================================================================================
vdd  = 0.7
lsb  = vdd * 3 / 7 / 127
line = {k: bias_run.tap_voltage(k, vdd) for k in range(128)}
error, code, dnl = bias_run.tap_line(line, vdd)
check("ideal line", error < 1e-12 and dnl < 1e-9)
for worst in (0, 127, 64):
    bent = dict(line)
    bent[worst] += 1e-3
    other = 127 - worst if worst != 64 else 3
    bent[other] -= 0.5e-3
    error, code, dnl = bias_run.tap_line(bent, vdd)
    check(f"worst tap {worst}", abs(error - 1e-3) < 1e-12 and code == worst)
    check(f"step error {worst}", abs(dnl - 1e-3 / lsb) < 1e-6)
missing = dict(line)
del missing[5]
check("missing code refused", raises(bias_run.tap_line, missing, vdd))
check("tap line at 0.7 V", abs(line[0] - 0.2) < 1e-12 and abs(line[127] - 0.5) < 1e-12)

# ================================================================================================
# Sequence
# ================================================================================================
codes = [bias_run.START] + bias_run.step_sequence()
steps = list(zip(codes, codes[1:]))
check("every code reached", sorted(set(codes[1:])) == list(range(128)))
check("full-scale fall", (127, 0) in steps)
check("full-scale rise", (0, 127) in steps)
check("carry through every bit, rising", (63, 64) in steps)
check("carry through every bit, falling", (64, 63) in steps)
check("no step without a change", all(a != b for a, b in steps))
ups   = sorted(b - a for a, b in steps if b > a)
downs = sorted(a - b for a, b in steps if a > b)
check("every rise within one LSB of one taken", all(any(abs(n - u) <= 1 for u in ups) for n in range(1, 128)))
check("every fall within one LSB of one taken", all(any(abs(n - d) <= 1 for d in downs) for n in range(1, 128)))
check("full-scale steps with the pump off",
      {(127, 0), (0, 127)} <= set(steps[bias_run.pump_off_from():]))
times = bias_run.step_times()
check("steps a hold apart", all(abs(b - a - bias_run.HOLD) < 1e-15 for a, b in zip(times, times[1:])))
check("vcal steps before the first code step", bias_run.VCAL_STEPS[-1][0] < times[0])

# ================================================================================================
# Data file
# ================================================================================================
with tempfile.TemporaryDirectory() as folder:
    good = Path(folder, "good.dat")
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.15 0.25\n 2e-9 0.2 0.3\n")
    rows = bias_run.read_table(good, 3)
    check("rows read", len(rows) == 3 and rows[2] == [2e-9, 0.2, 0.3])
    bad = Path(folder, "bad.dat")
    bad.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.1x5 0.25\n")
    check("garbled number refused", raises(bias_run.read_table, bad, 3))
    bad.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.15\n")
    check("short row refused", raises(bias_run.read_table, bad, 3))
    bad.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 nan 0.25\n")
    check("nan refused", raises(bias_run.read_table, bad, 3))
    bad.write_text(" time v(a) v(b)\n 1e-9 0.1 0.2\n 1e-9 0.15 0.25\n")
    check("stalled time refused", raises(bias_run.read_table, bad, 3))
    bad.write_text(" time v(a) v(b)\n")
    check("no rows refused", raises(bias_run.read_table, bad, 3))
    check("missing file refused", raises(bias_run.read_table, Path(folder, "none.dat"), 3))

finish("bias_run_test")
