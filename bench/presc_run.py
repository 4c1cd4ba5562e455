#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# presc_run.py : prescaler sweep, then seeded threshold-offset runs
# ------------------------------------------------------------------------------------------------
"""Runs the prescaler behind the ring itself (bench/presc_ring.sp), which also prints the ring's
edges, levels and duty there, then bench/presc.sp, whose buffer is driven by the ring's tabulated
edges, levels, duty and output resistance (bench/ring_source.inc), and prints its figures
unchanged. The same circuit then runs at 3.5 and 6.5 GHz with a seeded Gaussian
threshold offset on every transistor of the prescaler and of the buffer that drives it. Each of
these runs counts the div cycles that divide wrong.

Under signoff the corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder is
$SIGNOFF_DIR. Outside it, --corner NAME reads the corner from the limits file.
"""

import argparse
import math
import os
import random
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_run import ROOT, RunError, fast_process, figure, ngspice, run_place, std_cells  # noqa: E402

# ================================================================================================
# Settings
# ================================================================================================
DECK      = "bench/presc.sp"
RING_DECK = "bench/presc_ring.sp"
SWEEP     = ["fmax_ghz", "fmin_ghz", "div2_fmax_ghz", "power_mw", "mc_window_lo_cycles",
             "mc_window_hi_cycles"]
RING      = ["ring_period_ps", "ring_rise_ps", "ring_fall_ps", "ring_duty_pct", "ring_top_pct",
             "ring_bottom_pct"]
SEEDS     = range(1, 6)
SIGMA     = 0.020                        # threshold offset, V
CELLS     = ("buf", "presc")
FREQS     = [3.5e9, 6.5e9]
EXPECTED  = [17, 16, 17, 16]             # div periods in clk cycles, as the decks drive mc
TOLERANCE = 0.2                          # cycles
CYCLES    = 75                           # clk cycles a run, as the deck's sweep
SHRINK    = 0.83                         # maximum step of a repeated run


def sweep_figures(text):
    """The present deck's figures, each printed exactly once as a number, as printed."""
    out = {}
    for name in SWEEP:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise RunError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"{name} is not a number: {found[0]}")
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {found[0]}")
        out[name] = found[0]
    return out


def offsets(seed, devices):
    """A threshold offset for each device, in the devices' order, from the seed alone."""
    draw = random.Random(seed)
    return {name: draw.gauss(0.0, SIGMA) for name in devices}


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise RunError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def devices(netlist, cells=CELLS):
    """Transistor names of the given subcircuits, in netlist order, as subcircuit.device."""
    names, cell = [], None
    for line in join_lines(netlist):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            cell = words[1].lower()
        elif key == ".ends":
            cell = None
        elif cell in cells and key.startswith("n"):
            names.append(f"{cell}.{words[0].lower()}")
    missing = [c for c in cells if not any(n.startswith(c + ".") for n in names)]
    if missing:
        raise RunError(f"no transistors found in {', '.join(missing)}")
    return names


def seeded_netlist(netlist, shifts):
    """The netlist with each listed transistor's threshold raised by its offset. BSIM-CMG's
    DELVTRAND lowers the threshold magnitude of both types by its value, so it takes the
    offset's negative."""
    out, cell, done = [], None, set()
    for line in join_lines(netlist):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            cell = words[1].lower()
        elif key == ".ends":
            cell = None
        elif cell and key.startswith("n") and f"{cell}.{key}" in shifts:
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise RunError(f"{cell}.{key} already sets delvtrand")
            line = f"{line} delvtrand={-shifts[f'{cell}.{key}']:.6e}"
            done.add(f"{cell}.{key}")
        out.append(line)
    if done != set(shifts):
        raise RunError(f"offsets not placed on {sorted(set(shifts) - done)[:3]}")
    return "\n".join(out) + "\n"


def circuit(deck_text):
    """The deck's title and circuit, without its control block and .end."""
    kept, inside = [], False
    for line in deck_text.splitlines()[1:]:
        key = line.strip().lower()
        if key == ".control":
            inside = True
        elif key == ".endc":
            inside = False
        elif key != ".end" and not inside:
            kept.append(line)
    if inside:
        raise RunError(f"{DECK} has a control block without .endc")
    return "\n".join(kept) + "\n"


def step_options(freq):
    """Maximum step and charge tolerance, as the deck's sweep sets them at this frequency."""
    per = 1 / freq
    return per / (math.ceil(per / 3.27e-12 - 0.3) + 0.3), 1e-14


def seeded_control(freq, shrink=1.0):
    """Control block of one seeded run. With some seeds at -40 C the operating point
    failed with KLU, and trap rang on the buffer's input until Newton failed there, so the
    operating point falls back to a 1 ns supply ramp and the runs integrate with gear."""
    per        = 1 / freq
    tstop      = CYCLES * per
    tmax, chg  = step_options(freq)
    tmax      *= shrink
    lines = [".control",
             "let vh = 0.5*vddc",
             f"alterparam fclk = {freq:.6e}",
             "reset",
             f"option chgtol={chg:g}",
             "optran 1 1 1 1p 1n 0",
             "option method=gear",
             f"tran 1p {tstop:.6e} 0 {tmax:.6e}",
             "let tran_end = time[length(time)-1]",
             "echo \"tran_end = $&tran_end\""]

    # div rises, cleared first since a failed meas keeps its value
    for k in range(1, len(EXPECTED) + 2):
        lines += [f"let m_rise{k} = -1",
                  f"meas tran m_rise{k} when v(div)=$&vh rise={k}",
                  f"let m_rise_ps = m_rise{k}*1e12",
                  f"echo \"div_rise{k}_ps = $&m_rise_ps\""]

    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop


# ================================================================================================
# Ring edges
# ================================================================================================
def ring_source(text):
    """The ring-driven run's edges as shares of its period, and its duty and levels as shares of
    vdd, as bench/ring_source.inc tabulates them."""
    ring = {name: printed(text, name) for name in RING}
    period = ring["ring_period_ps"]
    if period <= 0:
        raise RunError("the ring-driven run gave no ring period")
    for name in ("ring_rise_ps", "ring_fall_ps"):
        if not 0 < ring[name] < 0.5 * period:
            raise RunError(f"{name} = {ring[name]:g} does not fit a {period:g} ps period")
    if not 10 < ring["ring_duty_pct"] < 90:
        raise RunError(f"ring_duty_pct = {ring['ring_duty_pct']:g} is no clock's duty")
    if not (ring["ring_bottom_pct"] < 20 and ring["ring_top_pct"] > 80):
        raise RunError(f"ring levels {ring['ring_bottom_pct']:g} to {ring['ring_top_pct']:g} % "
                       "of vdd do not span 20 to 80 %")
    return {"ring_rise":   ring["ring_rise_ps"] / period,
            "ring_fall":   ring["ring_fall_ps"] / period,
            "ring_duty":   ring["ring_duty_pct"] / 100,
            "ring_bottom": ring["ring_bottom_pct"] / 100,
            "ring_top":    ring["ring_top_pct"] / 100}


# ================================================================================================
# Division check
# ================================================================================================
def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise RunError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{name} is not a number: {found[0]}")
    if not math.isfinite(value):
        raise RunError(f"{name} is not finite: {found[0]}")
    return value


def divisions(text, freq, tstop, expected=EXPECTED):
    """Wrong div cycles of one run and the largest period error in clk cycles. A div edge that
    never came makes each cycle it bounds wrong, but a run that stopped short fails."""
    tend = printed(text, "tran_end")
    if tend < 0.999 * tstop:
        raise RunError(f"the run ended at {tend:.4e} s, before {tstop:.4e} s")
    rises = [printed(text, f"div_rise{k}_ps") * 1e-12 for k in range(1, len(expected) + 2)]
    for k, t in enumerate(rises):
        if t > tend * (1 + 1e-6):
            raise RunError(f"div_rise{k + 1}_ps = {t * 1e12:g} lies after the run's end")
    wrong, error = 0, 0.0
    for k, n in enumerate(expected):
        a, b = rises[k], rises[k + 1]
        if a <= 0 or b <= 0:
            wrong += 1
            error  = max(error, n)
            continue
        deviation = abs((b - a) * freq - n)
        error     = max(error, deviation)
        if deviation > TOLERANCE:
            wrong += 1
    return wrong, error


def worst(results):
    """The seed with most wrong divisions, then the largest period error."""
    if not results:
        raise RunError("no seeded run to pick a worst from")
    return max(results, key=lambda r: (r["wrong"], r["error"]))


# ================================================================================================
# Runs
# ================================================================================================
def prelude(title, header, netlist):
    return (f"{title}\n.include {header}\n.param fast_process={int(fast_process(header))}\n"
            f".include {netlist}\n")


def deck_text(path):
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def run_ring(folder, header, netlist):
    """The prescaler behind the ring, and the ring's edges, levels and duty in the same run."""
    std_cells(folder)
    text = deck_text(RING_DECK)
    title, body = text.splitlines()[0], "\n".join(text.splitlines()[1:])
    log, _, cpu = ngspice(folder, "presc_ring", prelude(title, header, netlist) + body + "\n")
    if printed(log, "band") < 0:
        raise RunError("the ring did not run in band 8 before the ring-driven run")
    shares = ring_source(log)
    period = printed(log, "ring_period_ps") * 1e-12
    wrong, error = divisions(log, 1 / period, printed(log, "tran_stop"))
    print(f"ring-driven run: {wrong} wrong of {len(EXPECTED)} div cycles, largest period error "
          f"{error:.4f} cycles", flush=True)
    figure("ring_ghz", 1e-9 / period)
    figure("ring_band", printed(log, "band"))
    figure("ring_errors", wrong)
    for name in RING[1:]:
        figure(name, printed(log, name))
    figure("ring_rise_share", shares["ring_rise"])
    figure("ring_fall_share", shares["ring_fall"])
    return cpu


def run_sweep(folder, header, netlist):
    text = deck_text(DECK)
    title, body = text.splitlines()[0], "\n".join(text.splitlines()[1:])
    log, _, cpu = ngspice(folder, "presc_sweep", prelude(title, header, netlist) + body + "\n")
    found = sweep_figures(log)
    for name, value in found.items():
        print(f"{name} = {value}", flush=True)
    return cpu


def divided(folder, name, title, header, cells, freq):
    """One run, repeated with a 17 % smaller maximum step after a time step too small, as the
    sweep repeats its runs. The node ring, where the source's resistance meets the buffer's gate,
    stopped gear at 6.5 GHz, ff/-40 C, seed 1, and the smaller step finished it."""
    body = circuit(deck_text(DECK))
    cpu = 0.0
    for attempt in range(3):
        control, tstop = seeded_control(freq, SHRINK ** attempt)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log, _, run_cpu = ngspice(folder, name if attempt == 0 else f"{name}_try{attempt + 1}",
                                      prelude(title, header, cells) + body + control)
        except RunError as error:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            if "Timestep too small" not in str(error) or attempt == 2:
                raise
            print(f"{name}: time step too small, repeated at {SHRINK ** (attempt + 1):.3f} of the "
                  "maximum step", flush=True)
            continue
        cpu += run_cpu
        wrong, error = divisions(log, freq, tstop)
        return wrong, error, cpu


def run_seeds(folder, header, netlist):
    base  = netlist.read_text()
    names = devices(base)
    results, cpu = [], 0.0
    for seed in SEEDS:
        shifts = offsets(seed, names)
        cells  = folder / f"cells_seed{seed}.spice"
        cells.write_text(seeded_netlist(base, shifts))
        (folder / f"offsets_seed{seed}.txt").write_text(
            "".join(f"{name:16s} {value * 1e3:8.3f} mV\n" for name, value in shifts.items()))
        for freq in FREQS:
            name = f"presc_seed{seed}_{freq / 1e9:.1f}ghz".replace(".", "p")
            title = f"presc seeded run, seed {seed}, {freq / 1e9:.1f} GHz"
            wrong, error, run_cpu = divided(folder, name, title, header, cells, freq)
            cpu += run_cpu
            print(f"seed {seed} at {freq / 1e9:.1f} GHz: {wrong} wrong of {len(EXPECTED)} div cycles, "
                  f"largest period error {error:.4f} cycles, {run_cpu:.1f} CPU-s", flush=True)
            results.append({"seed": seed, "freq": freq, "wrong": wrong, "error": error,
                            "offset": max(abs(v) for v in shifts.values())})

    bad = worst(results)
    figure("mm_errors", sum(r["wrong"] for r in results))
    figure("mm_runs", len(results))
    figure("mm_cycles", len(results) * len(EXPECTED))
    figure("mm_devices", len(names))
    figure("mm_worst_seed", bad["seed"])
    figure("mm_worst_ghz", bad["freq"] / 1e9)
    figure("mm_worst_errors", bad["wrong"])
    figure("mm_worst_period_error_cycles", bad["error"])
    figure("mm_worst_offset_mv", bad["offset"] * 1e3)
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    args = parser.parse_args()

    folder, header, netlist = run_place(args.corner, f"presc/{args.corner}")

    ring_cpu  = run_ring(folder, header, netlist)
    sweep_cpu = run_sweep(folder, header, netlist)
    seed_cpu  = run_seeds(folder, header, netlist)
    figure("cpu_s_ring", ring_cpu)
    figure("cpu_s_sweep", sweep_cpu)
    figure("cpu_s_seeds", seed_cpu)
    figure("cpu_s", ring_cpu + sweep_cpu + seed_cpu)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"presc_run: {error}", file=sys.stderr)
        sys.exit(1)
