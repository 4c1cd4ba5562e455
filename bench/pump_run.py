#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump_run.py : pump bench on transistors, sign to reference spur
# ------------------------------------------------------------------------------------------------
"""Runs the detector, pump, filter and bias of analog/pll.sp at one corner and prints the pump
bench's figures.

Under signoff the corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder is
$SIGNOFF_DIR. Outside it, --corner NAME reads the corner from the limits file.
"""

import argparse
import cmath
import math
import os
import random
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_run import (FREF, ROOT, TREF, RunError, fast_process, figure, lpf_values, ngspice, pll_core,  # noqa: E402
                      standalone, step_bound)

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
    """Reference and div rising edges, the precharge's edges first. The leading edge of cycle k
    is at (k + 0.5) periods, so the step bound's window after it holds the lagging edge."""
    ref, div = [], []
    plan = [0.0] * PRECHARGE + [offset for offset, _ in comparisons()]
    for k, offset in enumerate(plan):
        lead = (k + 0.5) * TREF
        ref.append(lead if offset >= 0 else lead - offset)
        div.append(lead + offset if offset >= 0 else lead)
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
LOCK_CYCLES     = 3                                # cycles with ref and div together at the end


def pulse_plan():
    """(code, kind) of each cycle after the release, kind being settle, up, down or lock, the
    last being the cycles for the reference spur at the end."""
    out = []
    for code in CODES:
        out += [(code, "settle")] * SETTLE + [(code, "up")] * PULSES + [(code, "down")] * PULSES
    return out + [(TRIM, "lock")] * LOCK_CYCLES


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


def pulse_deck(vdd, tap, guard, steps, hfar, alters=()):
    """Deck of the pulse run: each code settles with ref and div together, then takes up and down
    pulses, and the filter is read once a cycle. alters go in before the transient."""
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
              ".control", *alters,
              f"tran {hfar:.3e} {tstop:.6e} 0 {hfar:.3e}",
              "let tran_end = time[length(time) - 1]",
              "echo \"tran_end = $&tran_end\"",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata pump_wave.txt i(v.xcore.vmeter) v(vctrl)"]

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

    # up and dn edges in each code's last cycle with ref and div together
    for code, start in overlap_cycles():
        for net in ("up", "dn"):
            for edge in ("rise", "fall"):
                name = f"{net}_{edge}_c{code}"
                lines += [f"let m_{name} = -1",
                          f"meas tran m_{name} when v(xcore.{net})={vdd / 2:.6g} {edge}=1 td={start:.6e}",
                          f"echo \"{name} = $&m_{name}\""]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines) + "\n", tstop


def overlap_cycles():
    """(code, start) of each code's last cycle with ref and div together, start lying a quarter
    period before its edges."""
    plan, out = pulse_plan(), {}
    for k, (code, kind) in enumerate(plan):
        if kind == "settle":
            out[code] = (PULSE_PRECHARGE + k + 0.25) * TREF
    return sorted(out.items())


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that up and dn are both high, from their edges in one cycle."""
    if not (up_fall > up_rise and dn_fall > dn_rise):
        raise RunError("a pulse falls before it rises")
    return min(up_fall, dn_fall) - max(up_rise, dn_rise)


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


def run_pulses(folder, header, netlist, vdd, c1, c2, tmax, alters=()):
    tap          = tap_code(PULSE_VCTRL, vdd)
    cycles       = PULSE_PRECHARGE + len(pulse_plan())
    # Each cycle's step window runs from 200 ps before its leading edge to 450 ps after it, which
    # holds the trim change, the lagging edge and the reset. The detector's dynamic nodes leave
    # their operating point in the first few hundred ps, so the step stays fine until the first
    # edge.
    guard, steps = step_bound(folder, tmax, PULSE_HFAR, edges=cycles + 1, settled=0,
                              tstart=TREF / 2)
    body, tstop  = pulse_deck(vdd, tap, guard, steps, PULSE_HFAR, alters)
    (folder / "core_meter.sp").write_text(metered_core(pll_core()))
    (folder / "pump_wave.txt").unlink(missing_ok=True)
    title        = f"kayspreadsynth pump pulse run, trim codes 0 to 7 at vctrl {PULSE_VCTRL} V\n"
    text, _, cpu = ngspice(folder, "pump_pulses", title + f".include {header}\n.include {netlist}\n"
                           f".include {folder}/core_meter.sp\n" + body + ".end\n")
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

    # up and dn overlap with ref and div together
    overlaps = []
    for code, start in overlap_cycles():
        edges = [read_value(text, f"{net}_{edge}_c{code}", start, start + TREF / 2)
                 for net in ("up", "dn") for edge in ("rise", "fall")]
        overlaps.append(overlap(*edges))
        figure(f"overlap_ps_code{code}", overlaps[-1] * 1e12)
    figure("overlap_ps", min(overlaps) * 1e12)
    return cpu


# ================================================================================================
# DC currents and seeded threshold offsets
# ================================================================================================
DC_VCTRL      = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
SIGMA_VT      = 0.020                              # threshold offset sigma of every device
SEEDS         = range(1, 17)
OFFSET_VCTRL  = 0.35
VT_CHECK      = 0.020                              # offset of the single-device check


def device_names(netlist_text, block):
    """Transistor names of one subcircuit of the cell netlist, in netlist order."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(block)}\s.*?^\.ends", netlist_text)
    if not m:
        raise RunError(f"no subcircuit {block} in the cell netlist")
    names = re.findall(r"(?im)^(N\S+)\s", m.group(0))
    if not names:
        raise RunError(f"subcircuit {block} has no transistors")
    return [n.lower() for n in names]


def threshold_offsets(seed, devices):
    """A Gaussian threshold offset of SIGMA_VT for each device, drawn in the order given."""
    draw = random.Random(seed)
    return {device: draw.gauss(0.0, SIGMA_VT) for device in devices}


def alter_lines(offsets, prefix):
    """BSIM-CMG's delvtrand lowers the threshold magnitude of either device type by its value, so
    each offset goes in negated."""
    return [f"alter @n.{prefix}{device}[delvtrand] = {-dvt:.6e}" for device, dvt in offsets.items()]


def switch_lines(up, dn, vdd):
    return [f"alter vup dc = {up * vdd:.6g}", f"alter vupb dc = {(1 - up) * vdd:.6g}",
            f"alter vdn dc = {dn * vdd:.6g}", f"alter vdnb dc = {(1 - dn) * vdd:.6g}"]


def trim_lines(code, vdd):
    return [f"alter vl_trim{bit} dc = {(code >> bit & 1) * vdd:.6g}" for bit in (2, 1, 0)]


def dc_deck(vdd, devices, seeds):
    """DC deck of the bias block and the pump with vctrl held by a source. It reads the up
    current with up held on and the down current with dn held on, over vctrl at every code, the
    pump's supply with both off at the top code, and both currents at each seed's offsets."""
    lines = [f"Vbias  vdd_bias  0  {vdd:.6g}", f"Vcp    vdd_cp    0  {vdd:.6g}",
             "Xbias  en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 "
             "vdd_bias 0  bias",
             "Xcp    up upb dn dnb trim2 trim1 trim0 ibias vout en_cp vdd_cp 0  cp",
             f"Vout   vout  0  {OFFSET_VCTRL}",
             "Vup    up    0  0", f"Vupb   upb   0  {vdd:.6g}",
             "Vdn    dn    0  0", f"Vdnb   dnb   0  {vdd:.6g}",
             "Cibias ibias 0  {cwire}"]
    tap    = tap_code(OFFSET_VCTRL, vdd)
    levels = {"en_bias": 1, "en_cp": 1, "csel1": 0, "csel0": 0,
              "trim2": TRIM >> 2 & 1, "trim1": TRIM >> 1 & 1, "trim0": TRIM & 1}
    levels.update({f"vsel{b}": tap >> b & 1 for b in range(7)})
    lines += [static_level(name, level, vdd) for name, level in levels.items()]

    # one device of each kind, shifted and nominal, biased as the down sink and the up source
    lines += ["Vgn  gn  0  0.30", "Vgnr gnr 0  0.30", "Vdn1 dn1 0 0.35", "Vdn2 dn2 0 0.35",
              "Nchk1 dn1 gnr 0 0 nmos_lvt nfin=8 l=240n", "Nchk2 dn2 gn 0 0 nmos_lvt nfin=8 l=240n",
              f"Vgp  gp  0  {vdd - 0.30:.6g}", f"Vgpr gpr 0  {vdd - 0.30:.6g}",
              "Vdp1 dp1 0 0.35", "Vdp2 dp2 0 0.35",
              "Nchk3 dp1 gpr vdd_cp vdd_cp pmos_slvt nfin=8 l=80n",
              "Nchk4 dp2 gp vdd_cp vdd_cp pmos_slvt nfin=8 l=80n"]

    # Every value is kept in the const plot and echoed after the last analysis, because
    # ngspice's notes on stderr can split an echo line that stdout's buffer holds.
    lines += [".options rshunt=1e9 noopiter", ".control"]
    names = []

    def keep(name, expression):
        names.append(name)
        return ["set pl = $curplot", f"let m_keep = {expression}", "setplot const",
                f"let {name} = {{$pl}}.m_keep", "destroy $pl"]

    # single-device check: the gate shift that gives the nominal device the shifted one's current
    lines += [f"alter @nchk2[delvtrand] = {-VT_CHECK:.6e}", f"alter @nchk4[delvtrand] = {-VT_CHECK:.6e}",
              "op", "let i_n = i(vdn2)", "let i_p = i(vdp2)", "set op_plot = $curplot",
              "dc vgnr 0.27 0.29 1e-3",
              "let vt_n = 1e9", "let target = {$op_plot}.i_n",
              "meas dc vt_n when i(vdn1)=target"]
    lines += keep("vt_shift_n_mv", "(0.30 - vt_n) * 1000")
    lines += [f"dc vgpr {vdd - 0.29:.6g} {vdd - 0.27:.6g} 1e-3",
              "let vt_p = -1e9", "let target = {$op_plot}.i_p",
              "meas dc vt_p when i(vdp1)=target"]
    lines += keep("vt_shift_p_mv", f"(vt_p - {vdd - 0.30:.6g}) * 1000")
    lines += ["destroy {$op_plot}"]

    # every code over vctrl
    step = DC_VCTRL[1] - DC_VCTRL[0]
    for code in range(8):
        lines += trim_lines(code, vdd)
        for kind, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += switch_lines(up, dn, vdd)
            lines += [f"dc vout {DC_VCTRL[0]:.6g} {DC_VCTRL[-1] + step / 2:.6g} {step:.6g}"]
            lines += keep(f"{kind}_c{code}_ua", "i(vout) * 1e6")

    # supply with both switches off at the top code
    lines += switch_lines(0, 0, vdd) + [f"alter vout dc = {OFFSET_VCTRL}", "op"]
    lines += keep("power_mw", f"-i(vcp) * {vdd:.6g} * 1e3")

    # each seed with up held on, then with dn held on
    lines += trim_lines(TRIM, vdd)
    zero = {device: 0.0 for device in devices}
    for seed in [0] + list(seeds):
        offsets = zero if seed == 0 else threshold_offsets(seed, devices)
        lines += alter_lines(offsets, "")
        for kind, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += switch_lines(up, dn, vdd) + ["op"]
            lines += keep(f"i{kind}_s{seed}_ua", "i(vout) * 1e6")

    lines += ["setplot const"] + [f"echo \"{name} = $&{name}\"" for name in names]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines) + "\n"


def read_vector(text, name, count, low, high):
    """A printed vector, which must appear exactly once with count values within [low, high].
    ngspice's echo keeps the quotes around a line that holds a vector."""
    found = re.findall(rf"(?m)^\"?{re.escape(name)}\s*=([^\"\n]*)\"?\s*$", text)
    if len(found) != 1:
        raise RunError(f"{name} printed {len(found)} times")
    try:
        values = [float(w) for w in found[0].split()]
    except ValueError:
        raise RunError(f"{name} is not a list of numbers: {found[0].strip()}")
    if len(values) != count:
        raise RunError(f"{name} holds {len(values)} values, not {count}")
    if not all(low <= v <= high for v in values):
        raise RunError(f"{name} has a value outside {low:g} to {high:g}")
    return values


def trim_table(vctrls, iup, idn):
    """Figures of the trim table. iup and idn map each code to its currents over vctrls, up into
    vctrl (positive) and down out of it (negative). icp is the mean of the two. The ratio is the
    top code's icp over code 0's, the steps are between adjacent codes, and the mismatch is
    up over down at every code and voltage."""
    codes = sorted(iup)
    if codes != sorted(idn) or codes != list(range(len(codes))) or len(codes) < 2:
        raise RunError("the trim table needs up and down currents of codes 0 upwards")
    rows = {}
    for code in codes:
        if len(iup[code]) != len(vctrls) or len(idn[code]) != len(vctrls):
            raise RunError(f"code {code} has {len(iup[code])} and {len(idn[code])} values for "
                           f"{len(vctrls)} voltages")
        for v, up, dn in zip(vctrls, iup[code], idn[code]):
            if up <= 0 or -dn <= 0:
                raise RunError(f"code {code} at {v} V: up {up:g} or down {-dn:g} does not flow")
            rows[code, v] = {"up": up, "down": -dn, "icp": (up - dn) / 2, "mismatch": mismatch_pct(up, -dn)}
    top = codes[-1]
    ratios = {v: rows[top, v]["icp"] / rows[0, v]["icp"] for v in vctrls}
    steps  = [(rows[c + 1, v]["icp"] / rows[c, v]["icp"] - 1) * 100 for v in vctrls for c in codes[:-1]]
    worst_key = max(rows, key=lambda key: abs(rows[key]["mismatch"]))
    return {"rows": rows, "ratios": ratios, "ratio": min(ratios.values()),
            "ratio_vctrl": min(ratios, key=ratios.get), "step_max": max(steps), "step_min": min(steps),
            "worst": worst_key, "mismatch": rows[worst_key]["mismatch"],
            "by_vctrl": {v: worst([rows[c, v]["mismatch"] for c in codes]) for v in vctrls}}


def seed_offsets(iup, idn):
    """Up/down offset of each seed, % of the mean, from the up current (into vctrl, positive)
    and the down current (out of vctrl, negative)."""
    if sorted(iup) != sorted(idn):
        raise RunError("the up and down currents name different seeds")
    out = {}
    for seed in iup:
        up, down = iup[seed], -idn[seed]
        if up <= 0 or down <= 0:
            raise RunError(f"seed {seed}: up {up:g} uA or down {down:g} uA does not flow")
        out[seed] = mismatch_pct(up, down)
    return out


def pump_devices(netlist, prefix=""):
    text = Path(netlist).read_text()
    return [f"{prefix}xcp.{n}" for n in device_names(text, "cp")] + \
           [f"{prefix}xbias.{n}" for n in device_names(text, "bias")]


def run_dc(folder, header, netlist, vdd):
    devices = pump_devices(netlist)
    title = (f"kayspreadsynth pump DC currents over trim and vctrl, and {len(SEEDS)} seeds at "
             f"vctrl {OFFSET_VCTRL} V and code {TRIM}\n")
    text, _, cpu = ngspice(folder, "pump_dc", title + f".include {header}\n.include {netlist}\n"
                           + dc_deck(vdd, devices, SEEDS) + ".end\n")

    # the offset applied through the model must be the one drawn
    for kind in ("n", "p"):
        shift = read_value(text, f"vt_shift_{kind}_mv", -1e3, 1e3)
        figure(f"vt_shift_{kind}_mv", shift)
        if abs(shift - VT_CHECK * 1e3) > 0.01 * VT_CHECK * 1e3:
            raise RunError(f"a {VT_CHECK * 1e3:g} mV offset moved the {kind} device's gate by {shift:g} mV")

    # trim table
    iup = {c: read_vector(text, f"up_c{c}_ua", len(DC_VCTRL), -1e4, 1e4) for c in range(8)}
    idn = {c: read_vector(text, f"dn_c{c}_ua", len(DC_VCTRL), -1e4, 1e4) for c in range(8)}
    table = trim_table(DC_VCTRL, iup, idn)
    mid = DC_VCTRL.index(OFFSET_VCTRL)
    for c in range(8):
        figure(f"up_ua_code{c}", iup[c][mid])
        figure(f"dn_ua_code{c}", -idn[c][mid])
    for v, value in table["by_vctrl"].items():
        figure(f"dc_mismatch_pct_v{round(v * 100):03d}", value)
    code, v = table["worst"]
    figure("dc_mismatch_pct", abs(table["mismatch"]))
    figure("dc_mismatch_signed_pct", table["mismatch"])
    figure("dc_mismatch_code", code)
    figure("dc_mismatch_vctrl_v", v)
    for v, value in table["ratios"].items():
        figure(f"trim_ratio_v{round(v * 100):03d}", value)
    figure("trim_ratio", table["ratio"])
    figure("trim_ratio_vctrl_v", table["ratio_vctrl"])
    figure("trim_step_max_pct", table["step_max"])
    figure("trim_step_min_pct", table["step_min"])

    figure("pump_power_mw", read_value(text, "power_mw", 0, 10))

    # seeds
    seeds = [0] + list(SEEDS)
    ups   = {s: read_value(text, f"iup_s{s}_ua", -1e4, 1e4) for s in seeds}
    downs = {s: read_value(text, f"idn_s{s}_ua", -1e4, 1e4) for s in seeds}
    if any(ups[s] == ups[0] and downs[s] == downs[0] for s in SEEDS):
        raise RunError("a seed's offsets left both currents at their nominal values")
    offsets = seed_offsets(ups, downs)
    nominal = offsets.pop(0)
    worst_seed = max(offsets, key=lambda s: abs(offsets[s]))
    for seed, value in offsets.items():
        figure(f"offset_seed{seed}_pct", value)
    figure("offset_nominal_pct", nominal)
    figure("offset_pct", abs(offsets[worst_seed]))
    figure("offset_worst_seed", worst_seed)
    figure("offset_worst_signed_pct", offsets[worst_seed])
    figure("offset_mean_pct", statistics.mean(offsets.values()))
    figure("offset_sigma_pct", statistics.stdev(offsets.values()))
    figure("offset_seeds", len(offsets))
    figure("offset_devices", len(devices))
    figure("icp_seed_min_ua", min((ups[s] - downs[s]) / 2 for s in SEEDS))
    figure("icp_seed_max_ua", max((ups[s] - downs[s]) / 2 for s in SEEDS))
    return cpu


# ================================================================================================
# Ring gain
# ================================================================================================
FINT         = 17 * TREF ** -1                     # integer lock at 17, the steeper of 16 and 17
SEARCH_BANDS = (4, 11)
CURVE_VCTRL  = (0.25, 0.35, 0.45)
RING_START   = 1.5e-9                              # the ring starts within 1.5 ns
RING_SETTLE  = 0.5e-9                              # after a band or vctrl step
RING_PERIODS = 2


def ring_deck(vdd, rspread, segments):
    """The ring with its buffer and the prescaler's and driver's inputs, stepped through
    (band, vctrl, window) segments, each timing RING_PERIODS periods of the ring's output."""
    starts, t = [], 0.0
    for k, (_, _, window) in enumerate(segments):
        t += RING_START if k == 0 else RING_SETTLE
        starts.append((t, t + window))
        t += window
    tstop = t

    def pwl(values):
        points = [f"0 {values[0]:.6g}"]
        for k in range(1, len(values)):
            edge = starts[k - 1][1]
            points += [f"{edge:.6e} {values[k - 1]:.6g}", f"{edge + 20e-12:.6e} {values[k]:.6g}"]
        return "PWL(" + " ".join(points) + ")"

    lines = [".options method=trap rshunt=1e10", f"Vdd  vdd  0  {vdd:.6g}",
             static_level("en", 1, vdd), static_level("cal", 0, vdd),
             f"Vvcal vcal 0 {vdd / 2:.6g}"]
    for bit in range(4):
        lines += [f"Vl_band{bit} l_band{bit} 0 " + pwl([(b >> bit & 1) * vdd for b, _, _ in segments]),
                  f"Rl_band{bit} l_band{bit} band{bit} 2k", f"Cl_band{bit} band{bit} 0 2f"]
    lines += ["Vvc  vc_s  0  " + pwl([v for _, v, _ in segments]),
              f"Rvc  vc_s  vctrl  {1900 * rspread:.6g}",
              "Xvco vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco",
              "Xbuf ring clk en vdd 0 buf",
              "Cload clk 0 3f",
              ".control",
              f"tran 1p {tstop:.6e} 0 6p",
              "let tran_end = time[length(time) - 1]",
              "echo \"tran_end = $&tran_end\""]
    last = 2 + 2 * RING_PERIODS
    for k, (ts, te) in enumerate(starts):
        lines += [f"let m_dt = -1", f"let m_end = -1",
                  f"meas tran m_end when v(ring)={vdd / 2:.6g} cross={last} td={ts:.6e}",
                  f"meas tran m_dt trig v(ring) val={vdd / 2:.6g} cross=2 td={ts:.6e} "
                  f"targ v(ring) val={vdd / 2:.6g} cross={last} td={ts:.6e}",
                  f"if m_end > {te:.6e}", "let m_dt = -1", "end",
                  "echo \"ring_dt" + str(k) + " = $&m_dt\""]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines) + "\n", tstop


def ring_frequencies(folder, header, netlist, vdd, rspread, name, segments):
    title = f"kayspreadsynth ring gain for the spur, {name}\n"
    body, tstop = ring_deck(vdd, rspread, segments)
    text, _, cpu = ngspice(folder, name, title + f".include {header}\n.include {netlist}\n" + body + ".end\n")
    tend = read_value(text, "tran_end", 0, 1)
    if tend < tstop * (1 - 1e-4):
        raise RunError(f"the ring run {name} ended at {tend:.4e} s, before {tstop:.4e} s")
    freqs = []
    for k in range(len(segments)):
        dt = read_value(text, f"ring_dt{k}", 1e-12, 1e-6)
        freqs.append(RING_PERIODS / dt)
    return freqs, cpu


def nearest_band(bands, freqs, target):
    """Band nearest the target at one vctrl, from two bands' frequencies and a constant ratio
    between adjacent bands."""
    (b0, b1), (f0, f1) = bands, freqs
    if not (f1 > f0 > 0 and b1 > b0):
        raise RunError(f"band {b1} at {f1:g} Hz is not above band {b0} at {f0:g} Hz")
    step = math.log(f1 / f0) / (b1 - b0)
    return min(15, max(0, round(b0 + math.log(target / f0) / step)))


def curve_gain(vctrls, freqs, target):
    """Lock voltage and local gain (Hz/V) at the target, from a parabola through three points."""
    if len(vctrls) != 3 or len(freqs) != 3:
        raise RunError("the ring curve needs three points")
    (x0, x1, x2), (y0, y1, y2) = vctrls, freqs
    if not (x0 < x1 < x2):
        raise RunError("the ring curve's control voltages must rise")
    if not min(freqs) <= target <= max(freqs):
        raise RunError(f"the ring curve does not reach {target:g} Hz")
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    a   = (d12 - d01) / (x2 - x0)
    b   = d01 - a * (x0 + x1)
    c   = y0 - a * x0 ** 2 - b * x0
    if a == 0:
        roots = [(target - c) / b] if b else []
    else:
        disc  = b * b - 4 * a * (c - target)
        roots = [] if disc < 0 else [(-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1)]
    roots = [r for r in roots if 2 * a * r + b > 0 and x0 <= r <= x2]
    if not roots:
        raise RunError(f"the ring curve does not reach {target:g} Hz")
    v = min(roots, key=lambda r: abs(r - x1))
    return v, 2 * a * v + b


def run_ring_gain(folder, header, netlist, vdd, rspread):
    """Band nearest the integer lock frequency at 0.35 V, then its local gain at the lock voltage."""
    window = lambda f: (RING_PERIODS + 1.5) / f
    search = [(b, 0.35, window(2.2e9 * 1.05 ** b)) for b in SEARCH_BANDS]
    freqs, cpu = ring_frequencies(folder, header, netlist, vdd, rspread, "ring_search", search)
    band = nearest_band(SEARCH_BANDS, freqs, FINT)
    for _ in range(2):
        curve = [(band, v, window(0.85 * FINT)) for v in CURVE_VCTRL]
        points, more = ring_frequencies(folder, header, netlist, vdd, rspread, f"ring_band{band}", curve)
        cpu += more
        if points[0] <= FINT <= points[-1]:
            break
        band = min(15, max(0, band + (1 if points[-1] < FINT else -1)))
    else:
        raise RunError(f"no band holds {FINT:g} Hz between {CURVE_VCTRL[0]} and {CURVE_VCTRL[-1]} V")
    vlock, kvco = curve_gain(CURVE_VCTRL, points, FINT)
    figure("ring_band", band)
    figure("ring_vlock_v", vlock)
    figure("kvco_ghz_per_v", kvco / 1e9)
    return kvco, cpu


# ================================================================================================
# Reference spur
# ================================================================================================
# In integer lock the loop holds div at the static phase offset, where the pump's net charge
# over a reference period is zero, and what is left on vctrl is a ripple at the reference rate.
# Its first harmonic V1 modulates the ring by Kvco * V1, so the spur sits at
# 20 log10(Kvco * V1 / (2 fref)) below the carrier (narrow-band FM). The pulse run ends with
# LOCK_CYCLES at the mid code with ref and div together and reads the pump's current through a
# 0 V meter over the last of them. V1 is that current's first harmonic times the filter's
# impedance at fref. The small charge that ref and div together leave is taken off as the loop
# would take it, by an edge shift, which is a charge at the reference edge.
def metered_core(core):
    """pll_core with a 0 V meter between the pump's output and vctrl."""
    lines, found = [], 0
    for line in core.splitlines():
        words = line.split()
        if words and words[0].lower() == "xcp":
            if words.count("vctrl") != 1:
                raise RunError("the pump's instance does not drive vctrl once")
            line = " ".join("vcp" if w == "vctrl" else w for w in words)
            found += 1
        elif words and words[0].lower() == ".ends":
            lines.append("Vmeter vcp vctrl 0")
        lines.append(line)
    if found != 1:
        raise RunError(f"pll_core has {found} pump instances")
    return "\n".join(lines) + "\n"


def lock_window():
    """Start, end and reference edge of the last cycle of the pulse run."""
    k = PULSE_PRECHARGE + len(pulse_plan()) - 1
    return (k + 0.25) * TREF, (k + 1.25) * TREF, (k + 0.5) * TREF


def read_wave(path, columns):
    """Rows of a wrdata file with a single time scale and the given columns after time."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header != ["time"] + columns:
        raise RunError(f"{path} has columns {header}, not time and {columns}")
    data = []
    for lineno, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        words = row.split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise RunError(f"{path}:{lineno}: not a number")
        if len(values) != len(columns) + 1 or not all(math.isfinite(v) for v in values):
            raise RunError(f"{path}:{lineno}: expected {len(columns) + 1} finite values")
        if data and values[0] < data[-1][0]:
            raise RunError(f"{path}:{lineno}: time runs backwards")
        data.append(values)
    if len(data) < 3:
        raise RunError(f"{path} holds {len(data)} rows")
    return data


def window_integral(times, values, start, end, weight):
    """Trapezoidal integral of weight(t) * value over [start, end], interpolating at the ends."""
    if not times or start < times[0] or end > times[-1] or end <= start:
        raise RunError(f"the window {start:g} to {end:g} s lies outside the trace")
    total = 0.0
    for k in range(len(times) - 1):
        ta, tb = times[k], times[k + 1]
        if tb <= start or ta >= end or tb == ta:
            continue
        lo, hi = max(ta, start), min(tb, end)
        at = lambda t: values[k] + (values[k + 1] - values[k]) * (t - ta) / (tb - ta)
        total += (weight(lo) * at(lo) + weight(hi) * at(hi)) / 2 * (hi - lo)
    return total


def first_harmonic(times, values, start, period):
    """Complex amplitude of the first harmonic over one period, (2/T) * integral x e^-jwt dt."""
    w = 2 * math.pi / period
    return 2 / period * window_integral(times, values, start, start + period, lambda t: cmath.exp(-1j * w * t))


def filter_impedance(r1, c1, c2, freq):
    """Impedance of the filter at vctrl: C2 beside R1 in series with C1."""
    s = 2j * math.pi * freq
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def settled_ripple(current_harmonic, charge, t_edge, period, impedance):
    """First harmonic of vctrl once the loop has shifted the edge to take the charge off."""
    w = 2 * math.pi / period
    return (current_harmonic - 2 / period * charge * cmath.exp(-1j * w * t_edge)) * impedance


def spur_dbc(kvco, v1, fref):
    if kvco <= 0 or v1 <= 0:
        raise RunError(f"no spur from a gain of {kvco:g} Hz/V and a ripple of {v1:g} V")
    return 20 * math.log10(kvco * v1 / (2 * fref))


def ripple(wave, filt, cspread, rspread):
    """First harmonic of vctrl in lock (V), from the metered pump current of the pulse run."""
    data    = read_wave(wave, ["i(v.xcore.vmeter)", "v(vctrl)"])
    times   = [row[0] for row in data]
    current = [row[1] for row in data]
    vctrl   = [row[2] for row in data]
    t0, t1, t_edge = lock_window()
    charge  = window_integral(times, current, t0, t1, lambda t: 1.0)
    i1      = first_harmonic(times, current, t0, TREF)
    z       = filter_impedance(filt["R1"] * rspread, filt["C1"] * cspread, filt["C2"] * cspread, FREF)
    v1      = abs(settled_ripple(i1, charge, t_edge, TREF, z))

    # vctrl's own first harmonic over the same period, with its ramp taken off, for comparison
    v_start = window_integral(times, vctrl, t0, t0 + 1e-15, lambda t: 1.0) / 1e-15
    v_end   = window_integral(times, vctrl, t1 - 1e-15, t1, lambda t: 1.0) / 1e-15
    ramp    = [v - v_start - (v_end - v_start) * (t - t0) / TREF for t, v in zip(times, vctrl)]
    direct  = abs(first_harmonic(times, ramp, t0, TREF))

    figure("spur_charge_fc", charge * 1e15)
    figure("ripple_uv", v1 * 1e6)
    figure("ripple_direct_uv", direct * 1e6)
    return v1


def label(vctrl, offset):
    side = "lead" if offset > 0 else "lag"
    return f"v{round(vctrl * 100):03d}_{side}{round(abs(offset) * 1e12)}"


def run_point(folder, header, netlist, vdd, c1, c2, tmax, vctrl):
    tap          = tap_code(vctrl, vdd)
    # The step is fine through the precharge and its release, then in a window from 200 ps
    # before each cycle's leading edge to 450 ps after it, which holds the lagging edge and the
    # detector's reset.
    guard, steps = step_bound(folder, tmax, SIGN_HFAR, edges=len(edge_times()[0]) + 1,
                              settled=0, tstart=PRECHARGE * TREF + 100e-12)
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
    parser.add_argument("--temp", type=float, help="with --corner, this temperature instead of the corner's")
    parser.add_argument("--dc", action="store_true", help="with --corner, only the DC deck")
    parser.add_argument("--pulse-seed", type=int, help="with --corner, only the pulse run with this "
                        "seed's threshold offsets (0: none)")
    args = parser.parse_args()

    if args.corner:
        folder = ROOT / f"build/pump_sign/{args.corner}"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = standalone(args.corner, folder)
        if args.temp is not None:
            header.write_text(re.sub(r"(?m)^\.temp .*$", f".temp {args.temp:g}", header.read_text()))
    elif args.temp is not None or args.pulse_seed is not None or args.dc:
        raise RunError("--temp, --dc and --pulse-seed need --corner")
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
    c1, c2  = filt["C1"] * cspread, filt["C2"] * cspread
    (folder / "core.sp").write_text(pll_core())

    # The fast process steps at 3 ps, because its sharper edges stop trap at 4 ps.
    tmax = 3e-12 if fast_process(header) else 4e-12

    if args.dc:
        figure("cpu_s", run_dc(folder, header, netlist, vdd))
        return
    if args.pulse_seed is not None:
        offsets = threshold_offsets(args.pulse_seed, pump_devices(netlist)) if args.pulse_seed else {}
        cpu = run_pulses(folder, header, netlist, vdd, c1, c2, tmax, alter_lines(offsets, "xcore."))
        ripple(folder / "pump_wave.txt", filt, cspread, rspread)
        figure("cpu_s", cpu)
        return

    # sign runs
    results, cpu = [], 0.0
    for vctrl in VCTRL:
        point, point_cpu = run_point(folder, header, netlist, vdd, c1, c2, tmax, vctrl)
        results += point
        cpu     += point_cpu
    figure("sign_errors", wrong_signs(results))
    figure("signed_comparisons", len(results))

    cpu += run_pulses(folder, header, netlist, vdd, c1, c2, tmax)
    v1   = ripple(folder / "pump_wave.txt", filt, cspread, rspread)
    cpu += run_dc(folder, header, netlist, vdd)
    kvco, more = run_ring_gain(folder, header, netlist, vdd, rspread)
    cpu += more
    figure("spur_kvco_ghz_per_v", kvco / 1e9)
    figure("spur_dbc", spur_dbc(kvco, v1, FREF))
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"pump_run: {error}", file=sys.stderr)
        sys.exit(1)
