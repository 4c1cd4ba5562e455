#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop_run.py : ring fit, then a settling, in-lock or whole-loop run
# ------------------------------------------------------------------------------------------------
"""Runs one of the closed-loop benches at one corner.

  loop    pfd, cp, lpf and bias on transistors, ring and dividers behavioural (bench/loop.sp),
          settling with the ratio held at the spread's bottom, then a 30 degree reference phase
          step and a ratio step, and the model from the same state with the same steps
  inlock  every block on transistors, ten reference cycles started in lock (bench/inlock.sp)
  full    every block on transistors, settling from at least 14 mV below lock (bench/inlock.sp)

Under signoff the corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder is
$SIGNOFF_DIR. Outside it, --corner NAME reads the corner from the limits file.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT   = Path.cwd()
FREF   = 300e6
TREF   = 1 / FREF
NFRAC  = 50 / 3
FTOP   = NFRAC * FREF
FSEL   = 4.9875e9

# modulator held at the triangle's bottom, and its step to the top
FRAC_TOP  = 11184811
FRAC_STEP = 291
FRAC_HALF = 4800
NBOTTOM   = 16 + (FRAC_TOP - FRAC_HALF * FRAC_STEP) / 2 ** 24
NTOP      = 16 + FRAC_TOP / 2 ** 24

# Step responses are averaged over the bottom fraction's 12-cycle pattern, which the top's
# 3-cycle pattern divides, and each has a 48-cycle baseline. The settling run's frequency
# window holds 12 such patterns.
PATTERN   = 12
BASELINE  = 48
FERR_SPAN = 144
PEAK_BAND = 0.02

# The pump raises the filter by up to 3.0 mV before the release (ss, trim code 6: 9.72 mV left
# with the tap at 12.76 mV under lock), so the settling runs take the tap at or below 14 mV under
# lock to keep at least 10 mV at the release.
VSTART = 0.014

# TEST_CAL's address and the enable bits of TEST_EN
TEST_CAL = 0x7
EN_BIAS, EN_VCO, EN_BUF, EN_PRESC, EN_CP, EN_PFD, EN_DRV = 1, 2, 4, 8, 16, 32, 64

LOGIC_OUT = ["band3", "band2", "band1", "band0", "trim2", "trim1", "trim0", "mc", "cal", "csel1",
             "csel0", "pchg", "vsel6", "vsel5", "vsel4", "vsel3", "vsel2", "vsel1", "vsel0",
             "en_bias", "en_vco", "en_buf", "en_presc", "presc_rst", "en_cp", "en_pfd", "en_drv",
             "lock", "cal_fail"]
LOGIC_IN = ["w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0", "a3", "a2", "a1", "a0", "we", "cnt",
            "div", "ref", "rst_n"]
STATUS = {"lock", "cal_fail"}
CELL   = "INVx1_ASAP7_75t_R"


class RunError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ================================================================================================
# Corner, header and cells
# ================================================================================================
def run_place(corner_name, sub):
    """Run folder, header and netlist: signoff's own, or a corner's under build/SUB with --corner."""
    if corner_name:
        folder = ROOT / "build" / sub
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = standalone(corner_name, folder)
        return folder, header, netlist
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set: run under signoff or give --corner")


def standalone(corner_name, folder):
    """Header, netlist and start-up file of a corner, for runs outside signoff."""
    limits = tomllib.loads((ROOT / "signoff/kayspreadsynth.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if corner_name not in corners:
        raise RunError(f"no corner {corner_name} in the limits file")
    c      = corners[corner_name]
    pdk    = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = [f"* {corner_name}",
              f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
              ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    header += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = ["pfd", "cp", "lpf", "vco", "buf", "presc", "bias", "drv"]
    (folder / "cells.spice").write_text("".join((ROOT / f"analog/{n}.sp").read_text() for n in cells))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["SIGNOFF_VDD"]        = str(c["vdd"])
    for k, v in c.get("params", {}).items():
        os.environ[f"SIGNOFF_{k.upper()}"] = str(v)
    return folder / "header.spice", folder / "cells.spice"


def fast_process(header):
    """True when the header loads the ff model file. The step caps follow the transistors, which
    the crossings of supply and passives leave at their corner, so rspread cannot tell them."""
    found = re.findall(r"(?im)^\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", Path(header).read_text())
    if len(found) != 1:
        raise RunError(f"{header}: no single model file of the kit")
    return found[0].upper() == "FF"


def std_cells(folder):
    """The kit's inverter with N device names and no W, which the OSDI model rejects."""
    pdk  = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = Path(pdk, "asap7/netlist/asap7sc7p5t_28_R.sp").read_text()
    out  = []
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text):
        if m.group(1) == CELL or m.group(1).startswith(f"PM_{CELL}%"):
            block = re.sub(r"(?m)^M(\S+)", r"NM\1", m.group(0))
            out.append(re.sub(r"(?i)\s+W=\S+", "", block))
    if len(out) < 2:
        raise RunError(f"{CELL} not found in the kit's cell netlist")
    path = folder / "stdcells.sp"
    path.write_text("* generated by bench/loop_run.py from the kit's cell netlist\n" + "\n".join(out) + "\n")
    return path


def lpf_values():
    """R1, C1 and C2 of the filter before the corner's spread, from analog/lpf.sp."""
    text = (ROOT / "analog/lpf.sp").read_text()
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
    found = {}
    for name in ("R1", "C1", "C2"):
        m = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[fpnuk])?\*", text)
        if not m:
            raise RunError(f"{name} not found in analog/lpf.sp")
        found[name] = float(m.group(1)) * units.get(m.group(2) or "", 1)
    return found


def pll_core():
    """analog/pll.sp without the ring, buffer, prescaler and driver, as subcircuit pll_core."""
    text  = (ROOT / "analog/pll.sp").read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, ports, kept_nets = [], None, set()
    dropped = {"vco", "buf", "presc", "drv"}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            if words[-1] not in dropped:
                body.append(" ".join(words))
                kept_nets.update(words[1:-1])
    if ports is None:
        raise RunError("analog/pll.sp has no subcircuit")
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("c") and words[1] in kept_nets:
            body.append(" ".join(words))
    return ".subckt pll_core " + " ".join(ports) + "\n" + "\n".join(body) + "\n.ends pll_core\n"


# ================================================================================================
# Logic through d_cosim, and its output cells
# ================================================================================================
def register_file(path, values, folder, last_edge):
    """d_source file of the register writes listed in path, one write an edge."""
    writes = {}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("*")[0].strip()
        if not line:
            continue
        words = line.split(None, 2)
        if len(words) != 3:
            raise RunError(f"{path}:{lineno}: expected edge, address and value")
        try:
            edge = int(eval(words[0], {"__builtins__": {}}, dict(values)))
            addr = int(words[1], 0)
            data = eval(words[2], {"__builtins__": {}}, dict(values))
        except (NameError, SyntaxError, ValueError) as error:
            raise RunError(f"{path}:{lineno}: {error}")
        if not 0 <= data <= 255 or not 0 <= addr <= 15 or edge in writes or edge < 3:
            raise RunError(f"{path}:{lineno}: bad write")
        writes[edge] = (addr, int(data))
    rows = ["* generated by bench/loop_run.py from " + str(path.relative_to(ROOT)),
            "* time  rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 cnt",
            "0.0      0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s",
            "1.0e-09  1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s"]
    # Reference edge k rises at (k + 0.5) tref, and each write is held from half a period
    # before its edge to half a period after. The write on edge k reaches the outputs on k + 1.
    for edge in sorted(writes):
        addr, data = writes[edge]
        bits = [(addr >> b) & 1 for b in (3, 2, 1, 0)] + [(data >> b) & 1 for b in range(7, -1, -1)]
        rows.append(f"{edge * TREF:.6e}  1s 1s " + " ".join(f"{b}s" for b in bits) + " 0s")
        if edge + 1 not in writes:
            rows.append(f"{(edge + 1) * TREF:.6e}  1s 0s " + " ".join("0s" for _ in bits) + " 0s")
    out = folder / "regs.txt"
    out.write_text("\n".join(rows) + "\n")
    if max(writes) >= last_edge:
        raise RunError("a register write falls after the run")
    return out, writes


def step_bound(folder, hfine, hfar, edges=0, settled=0, tstart=0.0, tfine=1.0, moved=None):
    """bench/step_guard.va's bound, with a breakpoint where each fine stretch opens."""
    # The transistor detector fails to converge at steps of 10 ps or more while it switches. In
    # the settling run the step is bound to hfine in a window around each of the first edges
    # reference edges and grows to hfar between the windows. The loop pulls div in from up to
    # 320 ps late over its first cycles, so up to edge settled each window runs from 250 ps
    # before the edge to 800 ps after it. From edge settled on it runs from 200 ps before to
    # 450 ps after, which holds a div edge up to 200 ps early or 220 ps late and its fall a ring
    # cycle later. A loop still outside that range fails with a short time step rather than
    # passing. From edge moved on, after the reference phase step, each window runs from 200 ps
    # before the undelayed edge to 1000 ps after it, which holds the 278 ps later reference and
    # a div edge up to 500 ps behind it with its fall. Before tstart and from tfine on the step
    # is hfine throughout.
    guard = ROOT / "build/va/step_guard.osdi"
    if not guard.exists():
        raise RunError(f"{guard} is missing (make all)")
    points = [(k + 0.5) * TREF - (250e-12 if k < settled else 200e-12) for k in range(edges)]
    points = sorted(t for t in points if t < tfine) + ([tfine] if tfine < 1.0 else [])
    words = ["0 0"] + [f"{t:.6e} {i % 2}" for i, t in enumerate(points)]
    lines = ["* generated by bench/loop_run.py",
             "Vstep step 0 PWL(" + " ".join(words[:6])]
    lines += ["+ " + " ".join(words[i:i + 6]) for i in range(6, len(words), 6)]
    lines[-1] += ")"
    near = (250e-12, 800e-12, 200e-12, 450e-12) if edges else (-1.0, -1.0, -1.0, -1.0)
    lines += ["Rstep step 0 1meg",
              "Nguard step step_bound",
              f".model step_bound step_guard tref={TREF:.12g} hfine={hfine:.6g} hfar={hfar:.6g}",
              f"+ before1={near[0]:.6g} after1={near[1]:.6g} before2={near[2]:.6g} after2={near[3]:.6g}",
              f"+ settled={settled} tstart={tstart:.6e} tfine={tfine:.6e}"]
    if moved is not None:
        lines[-1] += f" moved={moved} before3=200e-12 after3=1000e-12"
    path = folder / "steps.sp"
    path.write_text("\n".join(lines) + "\n")
    return [f".control\npre_osdi {guard}\n.endc"], path


def logic_netlist(folder, regs):
    """pll_ctrl through d_cosim, with each block control leaving an INVx1 cell."""
    cosim = ROOT / "build/rtl/pll_ctrl_cosim.so"
    if not cosim.exists():
        raise RunError(f"{cosim} is missing (make all)")
    d_out = " ".join(f"d_{n}" for n in LOGIC_OUT)
    d_in  = " ".join(f"d_{n}" for n in LOGIC_IN)
    lines = ["* generated by bench/loop_run.py",
             "Aclk  [ref div] [d_ref d_div]  clk_adc",
             ".model clk_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
             "Awr   [d_rst_n d_we d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_cnt]  wr_src",
             f".model wr_src d_source(input_file=\"{regs}\")",
             f"Actrl [{d_in}]",
             f"+     [{d_out}]  ctrl_cosim",
             f".model ctrl_cosim d_cosim(simulation=\"{cosim}\" delay=20p)",
             ".model out_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)",
             ".model out_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p)"]
    # The inverter restores each output's sense and the cell inverts it again, so every block
    # sees the kit cell's drive and edges. A bridge into the cell's input alone edges too fast
    # for trap, so 1 fF of wire loads it, and 1 fF of route loads the cell.
    for n in LOGIC_OUT:
        if n in STATUS:
            continue
        lines += [f"Ainv_{n} d_{n} dn_{n} out_inv",
                  f"Adac_{n} [dn_{n}] [nb_{n}] out_dac",
                  f"Cnb_{n} nb_{n} 0 1f",
                  f"Xcell_{n} 0 vdd_logic nb_{n} {n} {CELL}",
                  f"Croute_{n} {n} 0 1f"]
    path = folder / "logic.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ================================================================================================
# Runs
# ================================================================================================
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)(?!: measure )|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)


def ngspice(folder, name, text, tstop=0.0):
    """Runs a deck. With tstop, a line a minute gives the simulated time the deck has noted in
    progress.txt (bench/inlock.sp with tprogress set)."""
    deck = folder / f"{name}.sp"
    log  = folder / f"{name}.log"
    deck.write_text(text)
    progress = folder / "progress.txt"
    progress.unlink(missing_ok=True)
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        shown = start
        while proc.poll() is None:
            time.sleep(1)
            if tstop and time.time() - shown >= 60:
                shown = time.time()
                noted = progress.read_text().split() if progress.exists() else []
                done_s = float(noted[-1]) if noted else 0.0
                print(f"{name}: {done_s * 1e9:.1f} of {tstop * 1e9:.1f} ns simulated in "
                      f"{shown - start:.0f} s", file=sys.stderr, flush=True)
        done = proc
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu   = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text  = log.read_text(errors="replace")
    bad   = [m.group(0).strip() for m in ERROR.finditer(text)]
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice {name} failed ({bad[:2] or 'exit ' + str(done.returncode)}), see {log}")
    return text, time.time() - start, cpu


def values(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise RunError(f"{name} printed {len(found)} times")
    return float(found[0])


def prelude(title, header, netlist, cells, params):
    lines = [title, f".include {header}", f".include {netlist}", f".include {cells}"]
    # each parameter also as a vector of the control section
    for k, v in params.items():
        text = f"{v:.12g}" if isinstance(v, float) else str(v)
        lines += [f".param {k} = {text}", f".csparam {k} = {text}"]
    return "\n".join(lines) + "\n"


def characterise(folder, header, netlist, cells, vdd, subset):
    """Block decks at the corner, and a cubic f(vctrl) of the band nearest the spread's centre.

    subset "all" runs every deck of bench/characterise.sh and returns its params.txt for the
    model, "ring" only the bias deck and the ring decks. The ring decks' control cells come
    from the stdcells.sp that bench/characterise.sh writes in the folder through std_cells(), so
    cells is not passed on.
    """
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD=f"{vdd:.12g}", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log    = folder / "characterise.log"
    start  = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(ROOT / "bench/characterise.sh"), str(folder), subset],
                              cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu   = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall  = time.time() - start
    if done.returncode != 0:
        raise RunError(f"the characterisation failed (exit {done.returncode}), see {log}")

    # band nearest the spread's centre in the search at the mid tap, and its curve
    rows = [line.split() for line in (folder / "measured.txt").read_text().splitlines()]
    search = [(int(r[1]), float(r[3])) for r in rows if r and r[0] == "ring"]
    if len(search) != 16:
        raise RunError(f"the ring search printed {len(search)} bands, see {folder}/ring_search.log")
    band = min(search, key=lambda s: s[1] / FSEL if s[1] > FSEL else 1 / (s[1] / FSEL))[0]
    points = [(float(r[2]), float(r[3])) for r in rows if r and r[0] == "curve" and int(r[1]) == band]
    if len(points) != 5:
        raise RunError(f"the ring curve printed {len(points)} points of band {band}, see {folder}/ring_curve.log")
    params = folder / "params.txt" if subset == "all" else None
    if params is not None and not params.exists():
        raise RunError(f"{params} is missing")

    # least squares cubic in x = vctrl - 0.35, in GHz
    xs = [p[0] - 0.35 for p in points]
    ys = [p[1] / 1e9 for p in points]
    n  = 4
    a  = [[sum(x ** (i + j) for x in xs) for j in range(n)] for i in range(n)]
    b  = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(n)]
    for col in range(n):
        piv = max(range(col, n), key=lambda r: abs(a[r][col]))
        a[col], a[piv], b[col], b[piv] = a[piv], a[col], b[piv], b[col]
        for r in range(n):
            if r != col:
                k = a[r][col] / a[col][col]
                a[r] = [u - k * v for u, v in zip(a[r], a[col])]
                b[r] -= k * b[col]
    coef = [b[i] / a[i][i] for i in range(n)]
    fit  = lambda v: sum(c * (v - 0.35) ** i for i, c in enumerate(coef)) * 1e9
    resid = max(abs(fit(p[0]) / p[1] - 1) for p in points)

    # lock voltage at the triangle's top
    lo, hi = 0.20, 0.50
    if not fit(lo) < FTOP < fit(hi):
        raise RunError(f"band {band} does not reach {FTOP / 1e9:.4f} GHz between 0.2 and 0.5 V")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fit(mid) < FTOP else (lo, mid)
    vlock = (lo + hi) / 2
    kvco  = (fit(vlock + 1e-3) - fit(vlock - 1e-3)) / 2e-3

    # trim code as the logic's chord sets it, from the low and high calibration taps
    dcount = (fit(5 / 7 * vdd) - fit(2 / 7 * vdd)) * 100 / (2 * FREF)
    trim   = min(7, max(0, round(math.log(7600 / (36 * dcount)) / math.log(1.12))))
    figure("fit_band", band)
    figure("vlock_v", vlock)
    figure("kvco_ghz_per_v", kvco / 1e9)
    figure("fit_residual_ppm", resid * 1e6)
    figure("trim_code", trim)
    return dict(band=band, coef=coef, vlock=vlock, kvco=kvco, trim=trim, fit=fit, cpu=cpu, wall=wall,
                params=params)


def lock_voltage(fit, freq):
    """Control voltage at which the fitted ring runs at freq."""
    lo, hi = 0.20, 0.50
    if not fit["fit"](lo) < freq < fit["fit"](hi):
        raise RunError(f"band {fit['band']} does not reach {freq / 1e9:.4f} GHz between 0.2 and 0.5 V")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fit["fit"](mid) < freq else (lo, mid)
    return (lo + hi) / 2


def read_params(path):
    """name = value lines of a block parameter file, numbers only."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split("=")
        if len(words) == 2:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                pass
    return found


def step_windows(params, trim, kvco):
    """Reference cycles that each step's run needs, from the linear loop."""
    # The linear loop's averaged response, found as loopmeas finds it, gives the cycle at
    # which it leaves the peak's band. Each run lasts a fifth longer than that, plus the
    # average's half width, two samples and the handshake's few cycles, so that a loop a
    # tenth slower than the prediction still shows its peak.
    try:
        icp = (params[f"i_up_{trim}"] + params[f"i_dn_{trim}"]) / 2
        r, c1, c2 = params["r_filter"], params["c1"], params["c2"]
    except KeyError as error:
        raise RunError(f"the block parameters lack {error.args[0]}")
    windows = []
    for ratio_step in (False, True):
        dt, x1, x2, out = TREF / 40, 0.0, 0.0, 0.0
        samples = []
        for n in range(400 * 40):
            target = (NTOP - NBOTTOM) * FREF * n * dt if ratio_step else NBOTTOM / 12
            error  = target - out
            if n % 40 == 0:
                samples.append(error if ratio_step else out)
            current = icp * error / NBOTTOM
            x2 += (current - (x2 - x1) / r) / c2 * dt
            x1 += (x2 - x1) / r / c1 * dt
            out += kvco * x2 * dt
        mean = [sum(samples[k:k + PATTERN]) / PATTERN for k in range(len(samples) - PATTERN)]
        peak = max(range(len(mean)), key=lambda k: mean[k])
        close = next((k for k in range(peak, len(mean)) if mean[k] < (1 - PEAK_BAND) * mean[peak]), None)
        if close is None:
            raise RunError("the linear loop's response does not pass its peak in 400 cycles")
        windows.append(math.ceil(1.2 * (close + PATTERN / 2 + 2)) + 6)
    return windows


def model_compare(folder, params, writes, vstart, kphase, tstop):
    """Model edges through the same writes and steps, as an edge list."""
    exe = ROOT / "build/model/model_compare"
    if not exe.exists():
        raise RunError(f"{exe} is missing (make all)")
    regs = folder / "model_writes.txt"
    regs.write_text("".join(f"{edge} {addr} {data}\n" for edge, (addr, data) in sorted(writes.items())))
    edges  = folder / "model_edges.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done   = subprocess.run([str(exe), str(params), str(regs), "--vstart", f"{vstart:.9g}",
                             "--release-delay", f"{TREF / 12:.9g}", "--phase-edge", str(kphase),
                             "--phase-delay", f"{TREF / 12:.9g}", "--stop", f"{tstop:.9g}",
                             "--out", str(edges)], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise RunError("model_compare: " + done.stderr.strip())
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return edges, done.stdout, cpu


def loopmeas(args):
    exe = ROOT / "build/bin/loopmeas"
    if not exe.exists():
        raise RunError(f"{exe} is missing (make all)")
    done = subprocess.run([str(exe)] + [str(a) for a in args], capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError("loopmeas: " + done.stderr.strip())
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["loop", "inlock", "full"])
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--cycles", type=int, help="reference cycles after the release")
    parser.add_argument("--release-edge", type=int,
                        help="reference edge after which the sequencer itself releases the prescaler, "
                             "for register files that start it through CTRL rather than TEST_CAL")
    parser.add_argument("--no-steps", action="store_true",
                        help="settling runs: no phase or ratio step and no model, for a check of the settling "
                             "alone with a register file that has no ratio step (LOOP_REGS)")
    parser.add_argument("--show", type=int, default=0,
                        help="in-lock runs: print the phase error, charge and sign of the first N comparisons")
    args = parser.parse_args()

    folder, header, netlist = run_place(args.corner, f"{args.mode}/{args.corner}")
    vdd     = float(os.environ["SIGNOFF_VDD"])
    cspread = float(os.environ["SIGNOFF_CSPREAD"])
    rspread = float(os.environ["SIGNOFF_RSPREAD"])
    cells   = std_cells(folder)
    filt    = lpf_values()

    # The fast process steps at 3 ps, because its sharper edges stop trap at 4 ps.
    fast  = fast_process(header)
    tmax  = 3e-12 if fast else 4e-12
    steps = args.mode == "loop" and not args.no_steps
    fit   = characterise(folder, header, netlist, cells, vdd, "all" if steps else "ring")
    cpu = fit["cpu"]

    # ------------------------------------------------------------------------------------------
    # Register writes, the prescaler released just after edge rel
    # ------------------------------------------------------------------------------------------
    # The settling run holds the ratio at the spread's bottom, and its steps follow it: the
    # reference phase step at edge kphase and the ratio step's write at edge ratio_edge.
    cycles = args.cycles or {"loop": 360, "inlock": 11, "full": 250}[args.mode]
    vlock  = fit["vlock"]
    if args.mode == "loop":
        vlock = lock_voltage(fit, NBOTTOM * FREF)
    vstart = vlock - (0 if args.mode == "inlock" else VSTART)
    if args.mode == "loop":
        figure("vlock_bottom_v", vlock)
    code   = (vstart / vdd - 2 / 7) / (3 / 7) * 127
    tap    = min(127, max(0, round(code) if args.mode == "inlock" else math.floor(code)))
    regs_default = {"inlock": "bench/inlock_regs.txt", "loop": "bench/loop_regs.txt",
                    "full": "bench/full_regs.txt"}[args.mode]
    regs_path = ROOT / os.environ.get("LOOP_REGS", regs_default)
    names = dict(band=fit["band"], trim=fit["trim"], tap=tap, EN_BIAS=EN_BIAS, EN_VCO=EN_VCO,
                 EN_BUF=EN_BUF, EN_PRESC=EN_PRESC, EN_CP=EN_CP, EN_PFD=EN_PFD, EN_DRV=EN_DRV)
    if args.release_edge:
        rel = args.release_edge
    else:
        _, found = register_file(regs_path, dict(names, ratio_edge=10 ** 6), folder, 10 ** 7)
        releases = [edge for edge, (addr, data) in found.items() if addr == TEST_CAL and data & 0x81 == 0x80]
        if not releases:
            raise RunError(f"{regs_path} does not release the prescaler")
        rel = min(releases) + 1
    kphase = rel + cycles
    last   = rel + cycles
    if steps:
        params = read_params(fit["params"])
        phase_window, ratio_window = step_windows(params, fit["trim"], fit["fit"](vlock + 1e-3) / 2e-3
                                                  - fit["fit"](vlock - 1e-3) / 2e-3)
        # The logic takes the ratio step through a toggle that ref_clk sends on the edge after
        # the write and div_clk samples. A div edge within a few degrees of that reference
        # edge lets a static phase offset of 1.5 degrees between model and transistors decide
        # the cycle it is taken on, and with it the accumulator's phase in the new pattern,
        # which moved the response's peak by 12 % at tt. Div cycle j ends acc_j ring cycles
        # early, so the toggle goes on the edge whose div cycle has the smallest acc, where div
        # is about 12 degrees late.
        frac   = FRAC_TOP - FRAC_HALF * FRAC_STEP
        toggle = min(range(kphase + phase_window + 1, kphase + phase_window + 1 + PATTERN),
                     key=lambda edge: ((edge - rel) * frac) % 2 ** 24)
        ratio_edge = toggle - 1
        last       = ratio_edge + ratio_window
        names["ratio_edge"] = ratio_edge
        figure("phase_window_cycles", ratio_edge - kphase)
        figure("ratio_window_cycles", ratio_window)
    if args.mode == "loop" and last - rel > 1000:
        raise RunError(f"{last - rel} div cycles overrun the behavioural divider's 10-bit counts")
    regs, writes = register_file(regs_path, names, folder, last)
    if steps and writes.get(ratio_edge) != (0x0, 0x00):
        raise RunError(f"{regs_path} does not step the ratio with a CTRL write at ratio_edge")
    if args.release_edge:
        if any(addr == TEST_CAL for addr, _ in writes.values()) or max(writes) >= rel:
            raise RunError(f"{regs_path} must leave the release after edge {rel} to the sequencer")
    elif writes.get(rel - 1, (None,))[0] != TEST_CAL:
        raise RunError(f"{regs_path} does not release the prescaler after edge {rel}")
    logic = logic_netlist(folder, regs)
    trel  = (rel + 0.5) * TREF
    tstop = trel + (last - rel + 0.75) * TREF
    if args.mode == "loop":
        # The deck's tran takes tstop through a control-section substitution, which keeps six
        # digits, so the stop is rounded up to 10 ps to end the run exactly there.
        tstop = math.ceil(tstop / 1e-11) * 1e-11

    # The whole-loop run notes its simulated time every two reference cycles, the settling run
    # every 20; the in-lock run, a few minutes long, runs without pauses.
    progress = {"full": 2 * TREF, "loop": 20 * TREF, "inlock": 0}[args.mode]
    params = dict(tref=TREF, trel=trel, tstop=tstop, tmax=tmax, vstart=vstart, vlock=vlock,
                  band=fit["band"], trim=fit["trim"], tprogress=progress)
    osdi = []
    if args.mode == "loop":
        (folder / "core.sp").write_text(pll_core())
        # The first threshold puts the first div edge 30 degrees after the release's reference
        # edge, counted from the release cell's output about 45 ps after that edge.
        # Between the step windows only the filter's ripple decays, so the step grows to 200 ps.
        fstart = fit["fit"](vstart)
        params.update(fa0=fit["coef"][0], fa1=fit["coef"][1], fa2=fit["coef"][2], fa3=fit["coef"][3],
                      cfirst=fstart * (TREF / 12 - 45e-12), kappa=44.0, tmax=200e-12,
                      kphase=kphase if steps else 10 ** 6, dphase=TREF / 12)
        deck, data = "loop.sp", "loop.dat"
        extra = [f".include {folder}/core.sp"]
        # The step windows expect div within about 30 degrees of ref. A loop that runs open,
        # with its pump off or its pump reversed, leaves them, so such a check sets LOOP_STEP
        # to a fixed maximum step instead.
        if "LOOP_STEP" in os.environ:
            params["tmax"] = float(os.environ["LOOP_STEP"])
        else:
            # The fast corner's sharper edges take 4 ps, as its run with 10 ps step corners
            # stopped on a time step 285 ps after a reference edge.
            hfine = 4e-12 if fast else 5e-12
            osdi, bound = step_bound(folder, hfine, 200e-12, edges=last + 2, settled=rel + 100,
                                     moved=kphase if steps else None)
            extra.append(f".include {bound}")
    else:
        deck, data = "inlock.sp", ("inlock.dat" if args.mode == "inlock" else "settle.dat")
        extra = [f".include {ROOT}/analog/pll.sp"]
        # Between the logic's reset, with its outputs settling from 1 ns on, and 100 ps before
        # the first write reaches the blocks only the logic moves, so the step is free there.
        # Free steps through the enables' edges stopped the run at tt.
        tfine = (min(writes) + 1.5) * TREF - 100e-12
        osdi, bound = step_bound(folder, tmax, 50e-12, tstart=1.5e-9, tfine=tfine)
        params["tmax"] = 50e-12
        extra.append(f".include {bound}")
    body = prelude(f"kayspreadsynth {args.mode} run", header, netlist, cells, params)
    body += "".join(line + "\n" for line in osdi)
    # $ROOT names the project in the deck's d_cosim paths
    body += "\n".join(extra) + f"\n.include {logic}\n"
    body += (ROOT / "bench" / deck).read_text().replace("$ROOT", str(ROOT)) + ".end\n"
    text, wall, run_cpu = ngspice(folder, args.mode, body, tstop if progress else 0.0)
    cpu += run_cpu

    tend = values(text, "tran_end")
    if tend < tstop - 1e-3 * TREF:
        raise RunError(f"the run ended at {tend:.4e} s, before {tstop:.4e} s")
    if values(text, "control_errors") != 0:
        raise RunError(f"a block control was wrong at the release, see {folder}/{args.mode}.log")
    figure("steps", values(text, "steps"))

    # ------------------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------------------
    common = ["--fref", FREF, "--vdd", vdd, "--release", trel, "--until", tstop]
    if args.mode == "inlock":
        out = loopmeas(["inlock"] + common + ["--c1", filt["C1"] * cspread, "--c2", filt["C2"] * cspread,
                                              "--show", args.show, folder / data])
        # ring frequency at the preset voltage, measured in this run before the release
        fpre = values(text, "fpreset")
        if fpre <= 0:
            raise RunError(f"no ring frequency before the release, see {folder}/{args.mode}.log")
        figure("fpreset_ppm", (fpre / FTOP - 1) * 1e6)
        figure("fring_ppm", (values(out, "fring_ghz") * 1e9 / FTOP - 1) * 1e6)
    elif args.mode == "loop":
        # The frequency window ends at the phase step and holds whole patterns of the held
        # fraction, so the modulator's quantisation adds nothing to the slope.
        window = min(FERR_SPAN, cycles // 2 // PATTERN * PATTERN)
        held   = any(addr == 0x0 and data & 0x20 for edge, (addr, data) in writes.items() if edge < rel)
        out = loopmeas(["settle"] + common + ["--phase-scale", 1000, "--window", window, "--window-end",
                                              (kphase + 0.25) * TREF, folder / data] + (["--hold"] if held else []))
        vrel = values(text, "vctrl_release")
        figure("vstart_off_mv", (vrel - vlock) * 1e3)
        figure("fstart_ppm", (fit["fit"](vrel) / (NBOTTOM * FREF) - 1) * 1e6)
        if steps:
            sys.stdout.write(out)
            edges, model_out, model_cpu = model_compare(folder, fit["params"], writes, vstart, kphase, tstop)
            cpu += model_cpu
            sys.stdout.write(model_out)
            tphase = (kphase + 0.5) * TREF
            tratio = (ratio_edge + 0.5) * TREF + TREF / 12
            out = loopmeas(["steps", "--fref", FREF, "--vdd", vdd, "--phase-scale", 1000,
                            "--phase-step", tphase, "--phase-until", tratio - TREF / 12 - 0.25 * TREF,
                            "--ratio", NBOTTOM, "--ratio-step", tratio, "--ratio-until", tstop,
                            "--before", BASELINE, "--pattern", PATTERN, "--band", PEAK_BAND,
                            folder / data, edges])
    else:
        window = min(96, cycles // 3)
        out = loopmeas(["settle"] + common + ["--window", window, folder / data])
        vrel = values(text, "vctrl_release")
        figure("vstart_off_mv", (vrel - fit["vlock"]) * 1e3)
        figure("fstart_ppm", (fit["fit"](vrel) / FTOP - 1) * 1e6)
    sys.stdout.write(out)
    figure("wall_s", wall + fit["wall"])
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"loop_run: {error}", file=sys.stderr)
        sys.exit(1)
