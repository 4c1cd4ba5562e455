#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump_run.py : sign and pulse charges of the pump on transistors
# ------------------------------------------------------------------------------------------------
"""Runs the detector, pump, filter and bias of analog/pll.sp at one corner, with the reference
leading and lagging div, and counts comparisons whose net charge has the wrong sign. A second
run takes 300 ps up and down pulses at each trim code, once the pump has settled after the trim
change, and prints their charges and mismatch.

Under signoff the corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder is
$SIGNOFF_DIR. Outside it, --corner NAME reads the corner from the limits file.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_run import ROOT, TREF, RunError, figure, lpf_values, ngspice, pll_core, standalone, step_bound  # noqa: E402

# ================================================================================================
# Sequence
# ================================================================================================
VCTRL     = [0.22, 0.35, 0.48]
OFFSETS   = [200e-12, -200e-12, 20e-12, -20e-12]   # div edge after ref edge, so > 0 is ref leading
PRECHARGE = 3                                      # reference cycles with pchg high
CYCLES    = 4                                      # reference cycles at each offset
IGNORED   = 2                                      # first cycles after each change
TRIM      = 4
TEDGE     = 25e-12
SENTINEL  = 1e9
SIGN_HFAR = 100e-12                                # step bound between the edge windows


def tap_code(vctrl, vdd):
    """Precharge tap nearest vctrl, 2/7 to 5/7 of the supply in 127 steps."""
    return min(127, max(0, round((vctrl / vdd - 2 / 7) / (3 / 7) * 127)))


def tap_voltage(code, vdd):
    return vdd * (2 / 7 + 3 / 7 * code / 127)


def comparisons():
    """(offset, measured) of each reference edge after the release, in order."""
    out = []
    for offset in OFFSETS:
        for k in range(CYCLES):
            out.append((offset, k >= IGNORED))
    return out


def edge_times():
    """Reference and div rising edges, the precharge's edges first."""
    ref, div = [], []
    plan = [0.0] * PRECHARGE + [offset for offset, _ in comparisons()]
    for k, offset in enumerate(plan):
        ref.append((k + 0.5) * TREF)
        div.append((k + 0.5) * TREF + offset)
    return ref, div


def windows():
    """Start and end of each measured comparison, a quarter period either side of its edges."""
    ref, div = edge_times()
    out = []
    for i, (offset, measured) in enumerate(comparisons()):
        k = PRECHARGE + i
        if measured:
            out.append((offset, min(ref[k], div[k]) - TREF / 4, max(ref[k], div[k]) + TREF / 4))
    return out


# ================================================================================================
# Deck
# ================================================================================================
def clock_pwl(edges, vdd, tstop):
    """A 50 % clock with 25 ps edges that rises at each given time."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t - TEDGE / 2, 0.0), (t + TEDGE / 2, vdd),
                   (t + TREF / 2 - TEDGE / 2, vdd), (t + TREF / 2 + TEDGE / 2, 0.0)]
    points.append((tstop, 0.0))
    words = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines = ["+ " + " ".join(words[i:i + 4]) for i in range(0, len(words), 4)]
    return "PWL(\n" + "\n".join(lines) + ")"


def static_level(name, level, vdd):
    """A logic input held through a cell's 2 kohm output and 2 fF of input and route."""
    value = vdd if level else 0
    return (f"Vl_{name}  l_{name}  0  {value:.6g}\n"
            f"Rl_{name}  l_{name}  {name}  2k\n"
            f"Cl_{name}  {name}  0  2f\n")


def deck(vdd, tap, guard, steps, hfar):
    ref, div = edge_times()
    tstop    = (PRECHARGE + len(comparisons()) + 0.5) * TREF
    tpchg    = PRECHARGE * TREF
    vstart   = tap_voltage(tap, vdd)
    lines    = [(ROOT / "bench/pump_sign.sp").read_text()] + guard + [f".include {steps}"]

    # static controls
    levels = {"en_bias": 1, "en_cp": 1, "en_pfd": 1, "csel1": 0, "csel0": 0,
              "trim2": TRIM >> 2 & 1, "trim1": TRIM >> 1 & 1, "trim0": TRIM & 1}
    levels.update({f"vsel{b}": tap >> b & 1 for b in range(7)})
    lines += [static_level(name, level, vdd) for name, level in levels.items()]

    # precharge, released half a period before the first measured offset's edge
    lines += [f"Vl_pchg  l_pchg  0  PWL(0 {vdd:.6g} {tpchg - TEDGE / 2:.6e} {vdd:.6g} "
              f"{tpchg + TEDGE / 2:.6e} 0)",
              "Rl_pchg  l_pchg  pchg  2k", "Cl_pchg  pchg  0  2f"]

    # ref and div through 200 ohm
    lines += [f"Vref  ref_src  0  {clock_pwl(ref, vdd, tstop)}", "Rref  ref_src  ref  200",
              f"Vdiv  div_src  0  {clock_pwl(div, vdd, tstop)}", "Rdiv  div_src  div  200",
              "Cdivin  div  0  1f"]

    # start from the tap and step
    lines += [f".ic v(vctrl)={vstart:.6g} v(xcore.xlpf.c1t)={vstart:.6g}",
              ".control",
              f"tran {hfar:.3e} {tstop:.6e} 0 {hfar:.3e}",
              "let tran_end = time[length(time) - 1]",
              "echo \"tran_end = $&tran_end\""]

    # Filter voltages at each window's ends, cleared first since a failed meas keeps its value
    probes = [("c1", "v(xcore.xlpf.c1t)"), ("c2", "v(vctrl)")]
    for t, label in [(tpchg - TREF / 4, "release")] + [(t, f"w{i}{end}") for i, w in enumerate(windows())
                                                       for t, end in ((w[1], "a"), (w[2], "b"))]:
        for short, probe in probes:
            name = f"{short}_{label}"
            lines += [f"let m_{name} = {SENTINEL:g}",
                      f"meas tran m_{name} find {probe} at={t:.6e}",
                      f"echo \"{name} = $&m_{name}\""]

    # Each rise is printed in uV, because echo keeps six digits and 1 uV on C1 is 0.12 fC
    # against about 1 fC from 20 ps.
    for i in range(len(windows())):
        for short, _ in probes:
            lines += [f"let m_rise = (m_{short}_w{i}b - m_{short}_w{i}a) * 1e6",
                      f"echo \"{short}_w{i}_uv = $&m_rise\""]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines) + "\n", tstop


# ================================================================================================
# Pulse charges over trim
# ================================================================================================
PULSE_WIDTH     = 300e-12
PULSE_PRECHARGE = 6                                # reference cycles with pchg high before code 0
PULSE_VCTRL     = 0.35
SETTLE          = 2                                # cycles of ref and div together after a trim change
PULSES          = 2                                # up pulses, then as many down pulses, at each code
CODES           = range(8)
TRIM_LEAD       = 150e-12                          # trim change before the cycle's first edge
READ_AT         = 0.2                              # filter read this far into each period
RELEASE_AFTER   = 500e-12                          # precharge release after the last precharge edge
PULSE_HFAR      = 100e-12                          # step bound between the edge windows


def pulse_plan():
    """(code, kind) of each cycle after the release, kind being settle, up or down."""
    out = []
    for code in CODES:
        out += [(code, "settle")] * SETTLE + [(code, "up")] * PULSES + [(code, "down")] * PULSES
    return out


def pulse_edges():
    """Reference and div rising edges, the precharge's first. The leading edge of cycle k is at
    (k + 0.5) periods, so the step bound's window after it holds the lagging edge."""
    ref, div = [], []
    kinds = ["settle"] * PULSE_PRECHARGE + [kind for _, kind in pulse_plan()]
    for k, kind in enumerate(kinds):
        t = (k + 0.5) * TREF
        ref.append(t + (PULSE_WIDTH if kind == "down" else 0.0))
        div.append(t + (PULSE_WIDTH if kind == "up" else 0.0))
    return ref, div


def pulse_reads():
    """Times at which the filter is read, one before each measured cycle and one after the last."""
    return [(PULSE_PRECHARGE + k + READ_AT) * TREF for k in range(len(pulse_plan()) + 1)]


def trim_pwl(bit, vdd):
    """One trim bit, switched TRIM_LEAD before the first cycle of each code."""
    plan  = pulse_plan()
    level = CODES[0] >> bit & 1
    points = [(0.0, level)]
    for k, (code, _) in enumerate(plan):
        new = code >> bit & 1
        if new != level:
            t = (PULSE_PRECHARGE + k + 0.5) * TREF - TRIM_LEAD
            points += [(t - TEDGE / 2, level), (t + TEDGE / 2, new)]
            level = new
    words = " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points)
    return (f"Vl_trim{bit}  l_trim{bit}  0  PWL({words})\n"
            f"Rl_trim{bit}  l_trim{bit}  trim{bit}  2k\n"
            f"Cl_trim{bit}  trim{bit}  0  2f\n")


def pulse_deck(vdd, tap, guard, steps, hfar):
    """Deck of the pulse run: each code settles with ref and div together, then takes up and down
    pulses, and the filter is read once a cycle."""
    ref, div = pulse_edges()
    reads    = pulse_reads()
    tstop    = reads[-1] + 0.1 * TREF
    tpchg    = PULSE_PRECHARGE * TREF
    vstart   = tap_voltage(tap, vdd)
    lines    = [(ROOT / "bench/pump_sign.sp").read_text()] + guard + [f".include {steps}"]

    # static controls and trim
    levels = {"en_bias": 1, "en_cp": 1, "en_pfd": 1, "csel1": 0, "csel0": 0}
    levels.update({f"vsel{b}": tap >> b & 1 for b in range(7)})
    lines += [static_level(name, level, vdd) for name, level in levels.items()]
    lines += [trim_pwl(bit, vdd) for bit in (2, 1, 0)]

    # precharge, released inside the step bound's window after the last precharge edge
    trel = tpchg - TREF / 2 + RELEASE_AFTER
    lines += [f"Vl_pchg  l_pchg  0  PWL(0 {vdd:.6g} {trel - TEDGE / 2:.6e} {vdd:.6g} "
              f"{trel + TEDGE / 2:.6e} 0)",
              "Rl_pchg  l_pchg  pchg  2k", "Cl_pchg  pchg  0  2f"]

    # ref and div through 200 ohm
    lines += [f"Vref  ref_src  0  {clock_pwl(ref, vdd, tstop)}", "Rref  ref_src  ref  200",
              f"Vdiv  div_src  0  {clock_pwl(div, vdd, tstop)}", "Rdiv  div_src  div  200",
              "Cdivin  div  0  1f"]

    lines += [f".ic v(vctrl)={vstart:.6g} v(xcore.xlpf.c1t)={vstart:.6g}",
              ".control",
              f"tran {hfar:.3e} {tstop:.6e} 0 {hfar:.3e}",
              "let tran_end = time[length(time) - 1]",
              "echo \"tran_end = $&tran_end\""]

    # filter voltages at each read, cleared first since a failed meas keeps its value
    probes = [("c1", "v(xcore.xlpf.c1t)"), ("c2", "v(vctrl)")]
    for i, t in enumerate(reads):
        for short, probe in probes:
            name = f"{short}_r{i}"
            lines += [f"let m_{name} = {SENTINEL:g}",
                      f"meas tran m_{name} find {probe} at={t:.6e}",
                      f"echo \"{name} = $&m_{name}\""]

    # each cycle's rises in uV
    for i in range(len(reads) - 1):
        for short, _ in probes:
            lines += [f"let m_rise = (m_{short}_r{i + 1} - m_{short}_r{i}) * 1e6",
                      f"echo \"{short}_p{i}_uv = $&m_rise\""]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines) + "\n", tstop


# ================================================================================================
# Figures
# ================================================================================================
def read_value(text, name, low, high):
    """One printed value, which must appear exactly once and lie within [low, high]."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise RunError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{name} is not a number: {found[0]}")
    if not low <= value <= high:
        raise RunError(f"{name} = {value:g} lies outside {low:g} to {high:g}, so its meas failed")
    return value


def net_charge(c1, c2, c1_rise, c2_rise):
    """Charge delivered to the filter, from the rise of C1's node and of vctrl on C2."""
    return c1 * c1_rise + c2 * c2_rise


def wrong_signs(results):
    """Count of (offset, charge) pairs whose charge does not share the sign of the offset."""
    count = 0
    for offset, charge in results:
        if offset == 0:
            raise RunError("a comparison with no phase error has no sign to check")
        if charge * offset <= 0:
            count += 1
    return count


def pulse_table(plan, charges):
    """Each code's last up charge, last down charge (positive when it lowers vctrl), the charge
    of its last cycle with ref and div together, how far its last two pulses of a kind disagree
    (% of the last), and its pulses that moved vctrl the wrong way."""
    if len(plan) != len(charges):
        raise RunError(f"{len(charges)} pulse charges for {len(plan)} cycles")
    table = {}
    for code in dict.fromkeys(code for code, _ in plan):
        kinds = {kind: [q for (c, k), q in zip(plan, charges) if c == code and k == kind]
                 for kind in ("settle", "up", "down")}
        if min(len(v) for v in kinds.values()) < 1 or min(len(kinds["up"]), len(kinds["down"])) < 2:
            raise RunError(f"code {code} needs a settling cycle and two pulses of each kind")
        if kinds["up"][-1] == 0 or kinds["down"][-1] == 0:
            raise RunError(f"code {code} has a last pulse with no charge")
        wrong = sum(q <= 0 for q in kinds["up"]) + sum(q >= 0 for q in kinds["down"])
        up, down = kinds["up"][-1], -kinds["down"][-1]
        drift = max(abs(v[-1] - v[-2]) / abs(v[-1]) * 100 for v in (kinds["up"], kinds["down"]))
        table[code] = {"up": up, "down": down, "zero": kinds["settle"][-1],
                       "mismatch": mismatch_pct(up, down), "drift": drift, "wrong": wrong}
    return table


def mismatch_pct(up, down):
    """Up over down, as their difference over their mean."""
    if not up + down:
        raise RunError("up and down charges cancel, so they have no mismatch")
    return (up - down) / ((up + down) / 2) * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise RunError("no value to pick a worst from")
    return max(values, key=abs)


def run_pulses(folder, header, netlist, vdd, c1, c2, tmax):
    tap          = tap_code(PULSE_VCTRL, vdd)
    cycles       = PULSE_PRECHARGE + len(pulse_plan())
    # Each cycle's step window runs from 200 ps before its leading edge to 450 ps after it, which
    # holds the trim change, the lagging edge and the reset. The detector's dynamic nodes leave
    # their operating point in the first few hundred ps, so the step stays fine until the first
    # edge.
    guard, steps = step_bound(folder, tmax, PULSE_HFAR, edges=cycles + 1, settled=0,
                              tstart=TREF / 2)
    body, tstop  = pulse_deck(vdd, tap, guard, steps, PULSE_HFAR)
    title        = f"kayspreadsynth pump pulse run, trim codes 0 to 7 at vctrl {PULSE_VCTRL} V\n"
    text, _, cpu = ngspice(folder, "pump_pulses", title + f".include {header}\n.include {netlist}\n"
                           f".include {folder}/core.sp\n" + body + ".end\n")
    tend = read_value(text, "tran_end", 0, 1)
    if tend < tstop - 1e-3 * TREF:
        raise RunError(f"the pulse run ended at {tend:.4e} s, before {tstop:.4e} s")

    low, high = -0.1, vdd + 0.1
    for i in range(len(pulse_reads())):
        for short in ("c1", "c2"):
            read_value(text, f"{short}_r{i}", low, high)
    charges = [net_charge(c1, c2, read_value(text, f"c1_p{i}_uv", -1e6, 1e6) * 1e-6,
                          read_value(text, f"c2_p{i}_uv", -1e6, 1e6) * 1e-6)
               for i in range(len(pulse_plan()))]

    table = pulse_table(pulse_plan(), charges)
    for code, row in table.items():
        figure(f"pulse_up_fc_code{code}", row["up"] * 1e15)
        figure(f"pulse_down_fc_code{code}", row["down"] * 1e15)
        figure(f"pulse_zero_fc_code{code}", row["zero"] * 1e15)
        figure(f"pulse_mismatch_pct_code{code}", row["mismatch"])
    figure("pulse_wrong_signs", sum(row["wrong"] for row in table.values()))
    figure("pulse_settle_pct", max(row["drift"] for row in table.values()))
    figure("pulse_mismatch_signed_pct", worst([row["mismatch"] for row in table.values()]))
    figure("pulse_mismatch_pct", abs(worst([row["mismatch"] for row in table.values()])))
    return cpu


def label(vctrl, offset):
    side = "lead" if offset > 0 else "lag"
    return f"v{round(vctrl * 100):03d}_{side}{round(abs(offset) * 1e12)}"


def run_point(folder, header, netlist, vdd, c1, c2, tmax, vctrl):
    tap          = tap_code(vctrl, vdd)
    # The step is fine through the precharge and its release, then in a window from 250 ps
    # before each reference edge to 800 ps after it, which holds div 200 ps either side.
    guard, steps = step_bound(folder, tmax, SIGN_HFAR, edges=len(edge_times()[0]) + 1,
                              settled=len(edge_times()[0]) + 1, tstart=PRECHARGE * TREF + 100e-12)
    body, tstop  = deck(vdd, tap, guard, steps, SIGN_HFAR)
    name         = f"pump_v{round(vctrl * 100):03d}"
    title        = f"kayspreadsynth pump sign run, vctrl {vctrl} V\n"
    text, _, cpu = ngspice(folder, name, title + f".include {header}\n.include {netlist}\n"
                           f".include {folder}/core.sp\n" + body + ".end\n")
    tend = read_value(text, "tran_end", 0, 1)
    if tend < tstop - 1e-3 * TREF:
        raise RunError(f"the run ended at {tend:.4e} s, before {tstop:.4e} s")

    low, high = -0.1, vdd + 0.1
    figure(f"vctrl_release_{round(vctrl * 100):03d}", read_value(text, "c2_release", low, high))
    results, shown = [], {}
    for i, (offset, _, _) in enumerate(windows()):
        for name in (f"c1_w{i}a", f"c1_w{i}b", f"c2_w{i}a", f"c2_w{i}b"):
            read_value(text, name, low, high)
        q = net_charge(c1, c2, read_value(text, f"c1_w{i}_uv", -1e6, 1e6) * 1e-6,
                       read_value(text, f"c2_w{i}_uv", -1e6, 1e6) * 1e-6)
        results.append((offset, q))
        key = label(vctrl, offset)
        shown[key] = shown.get(key, 0) + 1
        figure(f"charge_{key}_{shown[key]}_fc", q * 1e15)
    return results, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    args = parser.parse_args()

    if args.corner:
        folder = ROOT / f"build/pump_sign/{args.corner}"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = standalone(args.corner, folder)
    else:
        try:
            folder  = Path(os.environ["SIGNOFF_DIR"])
            header  = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise RunError(f"{error.args[0]} is not set: run under signoff or give --corner")
    vdd     = float(os.environ["SIGNOFF_VDD"])
    cspread = float(os.environ["SIGNOFF_CSPREAD"])
    rspread = float(os.environ["SIGNOFF_RSPREAD"])
    filt    = lpf_values()
    (folder / "core.sp").write_text(pll_core())

    # The fast corner steps at 3 ps, because its sharper edges stop trap at 4 ps.
    tmax = 3e-12 if rspread < 0.9 else 4e-12
    results, cpu = [], 0.0
    for vctrl in VCTRL:
        point, point_cpu = run_point(folder, header, netlist, vdd, filt["C1"] * cspread,
                                     filt["C2"] * cspread, tmax, vctrl)
        results += point
        cpu     += point_cpu

    figure("sign_errors", wrong_signs(results))
    figure("signed_comparisons", len(results))

    cpu += run_pulses(folder, header, netlist, vdd, filt["C1"] * cspread, filt["C2"] * cspread, tmax)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"pump_run: {error}", file=sys.stderr)
        sys.exit(1)
