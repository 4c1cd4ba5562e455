#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bias_run.py : precharge tap steps into the filter, taps and power
# ------------------------------------------------------------------------------------------------
"""Runs the bias block of analog/pll.sp with the detector held off, the pump on and the filter
precharging, and steps the precharge tap through the sequence of step_sequence(). Each step
prints its settling time to half an LSB on C1's own node and on vpre, and its overshoot, both
against the mean of the hold's last 10 ns, which also gives the tap line over all 128 codes.
Operating points give the calibration taps, the unit current and the current with the block
disabled.

Under signoff the corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder is
$SIGNOFF_DIR. Outside it, --corner NAME reads the corner from the limits file.
"""

import argparse
import bisect
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_run import ROOT, RunError, figure, ngspice, pll_core, run_place  # noqa: E402
from pump_run import read_value, static_level, tap_voltage                   # noqa: E402

# ================================================================================================
# Sequence
# ================================================================================================
CODES      = 128
START      = 127
HOLD       = 150e-9                 # each code's time, against the 100 ns target
TFIRST     = 100e-9                 # first code step, after the vcal steps
VCAL_STEPS = [(30e-9, 2), (60e-9, 0), (90e-9, 1)]
VCAL_BAND  = 3e-3
VCAL_READ  = 8e-9                   # vcal's final value from here to the next csel step
TEDGE      = 25e-12
TMAX       = 1e-9                   # 0.2 ns moved no settling time by more than 0.1 ns
QUIET      = 20e-9                  # end of each hold over which the supply is averaged
FINAL      = 10e-9                  # end of each hold whose mean is the step's final value
PUMP_OFF   = [0, 127, 0]            # steps after the pump is disabled, as in standby


def step_sequence():
    """Codes after START, one a step. Full-scale steps both ways come first, then the codes
    close in from both ends (1, 126, 2, 125, ... 63, 64), so the step sizes fall by one LSB a
    step and alternate in direction, and the sequence ends on the carry through every bit
    (63 to 64 and back). The pump is then disabled, and full-scale steps are repeated."""
    codes = [0, 127]
    for k in range(1, CODES // 2):
        codes += [k, CODES - 1 - k]
    return codes + [CODES // 2 - 1] + PUMP_OFF


def pump_off_from():
    """Index of the first step taken with the pump disabled."""
    return len(step_sequence()) - len(PUMP_OFF)


def step_times():
    return [TFIRST + k * HOLD for k in range(len(step_sequence()))]


# ================================================================================================
# Decks
# ================================================================================================
def pwl(points, vdd):
    """PWL source of (time, logic level) points, four a line."""
    words = [f"{t:.9e} {v * vdd:.6g}" for t, v in points]
    lines = ["+ " + " ".join(words[i:i + 4]) for i in range(0, len(words), 4)]
    return "PWL(\n" + "\n".join(lines) + ")"


def code_pwl(bit, vdd):
    """One vsel bit over the sequence, through a cell's 2 kohm and 2 fF."""
    level  = START >> bit & 1
    points = [(0.0, level)]
    for t, code in zip(step_times(), step_sequence()):
        new = code >> bit & 1
        if new != level:
            points += [(t - TEDGE / 2, level), (t + TEDGE / 2, new)]
            level = new
    return (f"Vl_vsel{bit}  l_vsel{bit}  0  {pwl(points, vdd)}\n"
            f"Rl_vsel{bit}  l_vsel{bit}  vsel{bit}  2k\n"
            f"Cl_vsel{bit}  vsel{bit}  0  2f\n")


def level_pwl(name, start, changes, vdd):
    """A logic input through a cell's 2 kohm and 2 fF, changing at the given (time, level)."""
    points, level = [(0.0, start)], start
    for t, new in changes:
        points += [(t - TEDGE / 2, level), (t + TEDGE / 2, new)]
        level = new
    return (f"Vl_{name}  l_{name}  0  {pwl(points, vdd)}\n"
            f"Rl_{name}  l_{name}  {name}  2k\n"
            f"Cl_{name}  {name}  0  2f\n")


def steps_deck(vdd, data):
    tstop = step_times()[-1] + HOLD
    lines = [(ROOT / "bench/bias_steps.sp").read_text()]

    # static controls, the detector off and its inputs low, as in the sequence's precharge
    levels = {"en_bias": 1, "en_pfd": 0, "pchg": 1, "ref": 0, "div": 0,
              "trim2": 1, "trim1": 0, "trim0": 0}
    lines += [static_level(name, level, vdd) for name, level in levels.items()]

    # pump on until the standby steps, csel from the low tap to high, low and mid
    lines.append(level_pwl("en_cp", 1, [(step_times()[pump_off_from()], 0)], vdd))
    for bit, name in ((1, "csel1"), (0, "csel0")):
        changes, level = [], 0
        for t, code in VCAL_STEPS:
            if code >> bit & 1 != level:
                level = code >> bit & 1
                changes.append((t, level))
        lines.append(level_pwl(name, 0, changes, vdd))
    lines += [code_pwl(bit, vdd) for bit in range(7)]

    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=9",
              f"tran 0.1n {tstop:.6e} 0 {TMAX:.3e}",
              "let tran_end = time[length(time) - 1]",
              "echo \"tran_end = $&tran_end\"",
              f"wrdata {data} v(xcore.xlpf.c1t) v(xcore.vpre) v(xcore.vcal) i(vbias)",
              "rusage time", ".endc"]
    return "\n".join(lines) + "\n", tstop


def dc_deck(vdd, rspread):
    """Operating points: the three vcal taps, the unit current and the off current.
    The unit current is read through an ammeter between the bias block and the pump, in a copy
    wired as analog/pll.sp wires the blocks."""
    lines = [(ROOT / "bench/bias_steps.sp").read_text()]
    levels = {"en_bias": 1, "en_pfd": 0, "pchg": 1, "ref": 0, "div": 0, "en_cp": 1,
              "trim2": 1, "trim1": 0, "trim0": 0, "csel1": 0, "csel0": 0}
    lines += [static_level(name, level, vdd) for name, level in levels.items()]
    lines += [static_level(f"vsel{bit}", 0, vdd) for bit in range(7)]
    lines += ["* unit current copy",
              "Xubias  en_bias ibias upre ucal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 "
              "uvdd 0 bias",
              f"Vubias  uvdd  0  {vdd:.6g}",
              "Vim     ibias  ibc  0",
              "Xucp    0 vdd_cp 0 vdd_cp trim2 trim1 trim0 ibc uctrl en_cp vdd_cp 0 cp",
              "Xulpf   uctrl upre pchg vdd_cp 0 lpf",
              f"Vir     nir  0  {3 * vdd / 7:.6g}",
              f"Rir     nir  0  {23.2e3 * rspread:.6g}"]

    # Each value is kept in the const plot and printed at the end, since the solver's notes on
    # stderr would otherwise split the printed lines.
    control = [".control", "set numdgt=9", "setplot const", "let vcal = vector(3)", "let unit = 0",
               "let ideal = 0", "let off = 0"]
    for code in (0, 1, 2):
        control += [f"alter vl_csel1 dc = {(code >> 1) * vdd:.6g}",
                    f"alter vl_csel0 dc = {(code & 1) * vdd:.6g}",
                    "op", "let vnow = v(xcore.vcal)", "let inow = i(vim)", "let rnow = -i(vir)",
                    "set point = $curplot", "setplot const", f"let vcal[{code}] = {{$point}}.vnow"]
        if code == 0:
            control += ["let unit = {$point}.inow", "let ideal = {$point}.rnow"]
        control.append("destroy $point")
    control += ["alter vl_en_bias dc = 0", "op", "let inow = -i(vbias)", "set point = $curplot",
                "setplot const", "let off = {$point}.inow", "destroy $point"]
    for code in range(3):
        control += [f"let value = vcal[{code}]", f"echo \"vcal {code} = $&value\""]
    control += ["echo \"unit_a = $&unit\"", "echo \"ideal_a = $&ideal\"", "echo \"off_a = $&off\"",
                "rusage time", ".endc"]
    return "\n".join(lines + control) + "\n"


# ================================================================================================
# Measurements
# ================================================================================================
def read_table(path, columns):
    """Rows of a wrdata file with its header, each with the given number of numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    rows = []
    for lineno, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or lineno == 1 and not _is_number(words[0]):
            continue
        if len(words) != columns or not all(_is_number(w) for w in words):
            raise RunError(f"{path}:{lineno} is not {columns} numbers")
        rows.append([float(w) for w in words])
    if len(rows) < 2:
        raise RunError(f"{path} holds fewer than two rows")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise RunError(f"{path} has times that do not rise")
    return rows


def _is_number(word):
    try:
        value = float(word)
    except ValueError:
        return False
    return value == value and abs(value) != float("inf")


def window(times, values, t0, t1):
    """Samples from t0 to t1, at least two."""
    first, last = bisect.bisect_left(times, t0), bisect.bisect_right(times, t1)
    if last - first < 2:
        raise RunError(f"fewer than two samples between {t0:.4e} and {t1:.4e} s")
    return times[first:last], values[first:last]


def settle_time(times, values, t0, t1, target, band):
    """Time from t0 until the signal last leaves target +- band before t1, found by linear
    interpolation. A signal still outside at t1 gives t1 - t0."""
    ts, vs = window(times, values, t0, t1)
    if abs(vs[-1] - target) > band:
        return t1 - t0
    for i in range(len(vs) - 2, -1, -1):
        if abs(vs[i] - target) > band:
            edge = target + band if vs[i] > target else target - band
            return ts[i] + (ts[i + 1] - ts[i]) * (vs[i] - edge) / (vs[i] - vs[i + 1]) - t0
    return 0.0


def overshoot(times, values, t0, t1, target, rising):
    """How far the signal passes its target in the step's direction between t0 and t1."""
    _, vs = window(times, values, t0, t1)
    beyond = max(vs) - target if rising else target - min(vs)
    return max(0.0, beyond)


def average(times, values, t0, t1):
    """Trapezoidal mean of the samples between t0 and t1."""
    ts, vs = window(times, values, t0, t1)
    area = sum((ts[i + 1] - ts[i]) * (vs[i] + vs[i + 1]) / 2 for i in range(len(ts) - 1))
    return area / (ts[-1] - ts[0])


def tap_line(taps, vdd):
    """Worst error against the ideal line (V), its code, and the worst step error (LSB)."""
    if sorted(taps) != list(range(CODES)):
        raise RunError(f"the tap line holds {len(taps)} of {CODES} codes")
    lsb    = vdd * 3 / 7 / (CODES - 1)
    errors = [taps[k] - tap_voltage(k, vdd) for k in range(CODES)]
    code   = max(range(CODES), key=lambda k: abs(errors[k]))
    dnl    = max(abs((taps[k + 1] - taps[k]) / lsb - 1) for k in range(CODES - 1))
    return abs(errors[code]), code, dnl


# ================================================================================================
# Runs
# ================================================================================================
def run_dc(folder, header, netlist, vdd, rspread):
    title = "kayspreadsynth bias taps, operating points\n"
    text, _, cpu = ngspice(folder, "bias_dc", title + f".include {header}\n.include {netlist}\n"
                           f".include {folder}/core.sp\n" + dc_deck(vdd, rspread) + ".end\n")
    vcal  = [read_value(text, f"vcal {k}", 0.0, vdd) for k in range(3)]
    unit  = read_value(text, "unit_a", 1e-6, 1e-3)
    ideal = read_value(text, "ideal_a", 1e-6, 1e-3)
    off   = read_value(text, "off_a", -1e-3, 1e-3)

    for name, value in zip(("lo", "mid", "hi"), vcal):
        figure(f"vcal_{name}_v", value)
    ideal_vcal = [vdd * 2 / 7, vdd * 3.5 / 7, vdd * 5 / 7]
    figure("vcal_err_mv", max(abs(v - i) for v, i in zip(vcal, ideal_vcal)) * 1e3)
    figure("iunit_ua", unit * 1e6)
    figure("iunit_err_pct", (unit / ideal - 1) * 100)
    figure("ioff_ua", off * 1e6)
    return cpu


def run_steps(folder, header, netlist, vdd):
    data  = folder / "bias_steps.dat"
    data.unlink(missing_ok=True)
    body, tstop = steps_deck(vdd, data)
    title = "kayspreadsynth bias tap steps into the filter and pump\n"
    text, _, cpu = ngspice(folder, "bias_steps", title + f".include {header}\n.include {netlist}\n"
                           f".include {folder}/core.sp\n" + body + ".end\n")
    tend = read_value(text, "tran_end", 0, 1)
    if tend < tstop * (1 - 1e-6):
        raise RunError(f"the run ended at {tend:.4e} s, before {tstop:.4e} s")

    rows  = read_table(data, 5)
    times = [r[0] for r in rows]
    c1, vpre, vcal, supply = ([r[i] for r in rows] for i in (1, 2, 3, 4))
    lsb   = vdd * 3 / 7 / (CODES - 1)
    half  = lsb / 2

    # vcal taps
    vcal_ns = []
    ends = [t for t, _ in VCAL_STEPS[1:]] + [TFIRST]
    for (t0, _), t1 in zip(VCAL_STEPS, ends):
        final = average(times, vcal, t0 + VCAL_READ, t1)
        vcal_ns.append(settle_time(times, vcal, t0, t1, final, VCAL_BAND) * 1e9)
    figure("vcal_settle_ns", max(vcal_ns))

    # precharge tap steps, each against its own final value
    settle, vpre_settle, over, vpre_over, drift, revisit, power = [], [], [], [], [], [0.0], []
    taps  = {}
    codes = [START] + step_sequence()
    for k, t0 in enumerate(step_times()):
        old, new = codes[k], codes[k + 1]
        t1       = t0 + HOLD
        rising   = new > old
        c1_end   = average(times, c1, t1 - FINAL, t1)
        vpre_end = average(times, vpre, t1 - FINAL, t1)
        s_c1     = settle_time(times, c1, t0, t1, c1_end, half)
        s_vpre   = settle_time(times, vpre, t0, t1, vpre_end, half)
        o_c1     = overshoot(times, c1, t0, t1, c1_end, rising) / lsb
        o_vpre   = overshoot(times, vpre, t0, t1, vpre_end, rising) / lsb
        drift.append(abs(c1_end - average(times, c1, t1 - 2 * FINAL, t1 - FINAL)) / lsb)
        if new in taps:
            revisit.append(abs(vpre_end - taps[new]) / lsb)
        taps[new] = vpre_end
        power.append(-average(times, supply, t1 - QUIET, t1) * vdd)
        pump = "off" if k >= pump_off_from() else "on"
        print(f"step {k:3d}: code {old:3d} to {new:3d}, pump {pump}, C1 settles in {s_c1 * 1e9:6.1f} ns, "
              f"vpre in {s_vpre * 1e9:6.1f} ns, overshoot {o_c1:.3f} LSB on C1 and "
              f"{o_vpre:.3f} LSB on vpre", flush=True)
        settle.append(s_c1)
        vpre_settle.append(s_vpre)
        over.append(o_c1)
        vpre_over.append(o_vpre)

    worst = max(range(len(settle)), key=lambda k: settle[k])
    figure("settle_ns", settle[worst] * 1e9)
    figure("settle_from_code", codes[worst])
    figure("settle_to_code", codes[worst + 1])
    figure("settle_up_ns", max(s for k, s in enumerate(settle) if codes[k + 1] > codes[k]) * 1e9)
    figure("settle_down_ns", max(s for k, s in enumerate(settle) if codes[k + 1] < codes[k]) * 1e9)
    figure("vpre_settle_ns", max(vpre_settle) * 1e9)
    # vpre leads C1 by the switch's drop while the buffer slews, so it passes its tap by that
    # drop on every large step. Ringing is judged on C1.
    figure("overshoot_lsb", max(over))
    figure("vpre_overshoot_lsb", max(vpre_over))
    figure("end_drift_lsb", max(drift))
    figure("revisit_lsb", max(revisit))
    figure("power_mw", max(power) * 1e3)
    figure("steps", len(settle))

    # tap line from the held codes
    error, code, dnl = tap_line(taps, vdd)
    figure("tap_err_mv", error * 1e3)
    figure("tap_err_code", code)
    figure("tap_dnl_lsb", dnl)
    figure("vpre_code0_v", taps[0])
    figure("vpre_code64_v", taps[64])
    figure("vpre_code127_v", taps[127])
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    args = parser.parse_args()

    folder, header, netlist = run_place(args.corner, f"bias_run/{args.corner}")
    vdd     = float(os.environ["SIGNOFF_VDD"])
    rspread = float(os.environ["SIGNOFF_RSPREAD"])
    (folder / "core.sp").write_text(pll_core())

    cpu  = run_dc(folder, header, netlist, vdd, rspread)
    cpu += run_steps(folder, header, netlist, vdd)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"bias_run: {error}", file=sys.stderr)
        sys.exit(1)
