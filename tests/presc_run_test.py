#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# presc_run_test.py : known answers for the prescaler's seeded runs
# ------------------------------------------------------------------------------------------------
import os
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import presc_run  # noqa: E402
from presc_run import RunError  # noqa: E402

from checks import check, raises, finish  # noqa: E402


# ================================================================================================
# Offsets and the seeded netlist
# ================================================================================================
NETLIST = """* cells
.subckt buf in out en vdd vss
Nap a in vdd vdd pmos_lvt nfin=5
Non out a vss vss nmos_lvt
+ nfin=11
Cwa a vss {cwire}
.ends buf
.subckt presc clk mc en rst div cnt vdd vss
Nenbn enb en vss vss nmos_lvt nfin=1
Nenbp enb en vdd vdd pmos_lvt nfin=1
.ends presc
.subckt vco a b
Nx a b 0 0 nmos_lvt nfin=1
.ends vco
"""

names = presc_run.devices(NETLIST)
check("devices of buf and presc in order",
      names == ["buf.nap", "buf.non", "presc.nenbn", "presc.nenbp"])
check("a missing cell refused", raises(presc_run.devices, NETLIST, ("buf", "drv")))

shifts = {"buf.nap": 0.010, "buf.non": -0.020, "presc.nenbn": 0.030, "presc.nenbp": -0.005}
seeded = presc_run.seeded_netlist(NETLIST, shifts)
lines  = seeded.splitlines()
check("threshold raised through a negative delvtrand",
      "Nap a in vdd vdd pmos_lvt nfin=5 delvtrand=-1.000000e-02" in lines)
check("continuation joined before the offset",
      "Non out a vss vss nmos_lvt nfin=11 delvtrand=2.000000e-02" in lines)
check("other cells untouched", "Nx a b 0 0 nmos_lvt nfin=1" in lines)
check("one offset a device", seeded.count("delvtrand") == 4)
check("an unplaced offset refused",
      raises(presc_run.seeded_netlist, NETLIST, dict(shifts, **{"presc.nmissing": 0.01})))
check("a second delvtrand refused",
      raises(presc_run.seeded_netlist, NETLIST.replace("nfin=5", "nfin=5 delvtrand=0"), shifts))

first  = presc_run.offsets(3, names)
check("same seed, same offsets", first == presc_run.offsets(3, names))
check("other seed, other offsets", first != presc_run.offsets(4, names))
many = list(presc_run.offsets(1, [f"d{i}" for i in range(20000)]).values())
check("sigma of 20 mV", abs(statistics.pstdev(many) - 0.020) < 0.0005)
check("mean of zero", abs(statistics.fmean(many)) < 0.0005)

# ================================================================================================
# Ring-like source
# ================================================================================================
RING = ("ring_period_ps = 200\nring_rise_ps = 30\nring_fall_ps = 50\nring_duty_pct = 46\n"
        "ring_top_pct = 92\nring_bottom_pct = -6\n")
source = presc_run.ring_source("band = 9\n" + RING)
check("edges as shares of the period",
      abs(source["ring_rise"] - 0.15) < 1e-12 and abs(source["ring_fall"] - 0.25) < 1e-12)
check("duty and levels as shares",
      abs(source["ring_duty"] - 0.46) < 1e-12 and abs(source["ring_top"] - 0.92) < 1e-12
      and abs(source["ring_bottom"] + 0.06) < 1e-12)
check("no period refused", raises(presc_run.ring_source, RING.replace("period_ps = 200", "period_ps = -1")))
check("a failed edge refused", raises(presc_run.ring_source, RING.replace("rise_ps = 30", "rise_ps = -1")))
check("an edge longer than half a period refused",
      raises(presc_run.ring_source, RING.replace("fall_ps = 50", "fall_ps = 120")))
check("a failed duty refused", raises(presc_run.ring_source, RING.replace("duty_pct = 46", "duty_pct = -1")))
check("levels short of 80 % refused", raises(presc_run.ring_source, RING.replace("top_pct = 92", "top_pct = 70")))
check("levels short of 20 % refused",
      raises(presc_run.ring_source, RING.replace("bottom_pct = -6", "bottom_pct = 30")))
check("a missing figure refused", raises(presc_run.ring_source, RING.replace("ring_fall_ps", "ring_fall")))
check("a garbled figure refused", raises(presc_run.ring_source, RING.replace("= 46", "= 46x")))

# ================================================================================================
# Deck parts
# ================================================================================================
DECK = "presc bench\nVsup vdd 0 {vdd}\n.control\ntran 1p 1n\n.endc\nCdiv div 0 3f\n.end\n"
body = presc_run.circuit(DECK)
check("circuit kept without title, control or end", body == "Vsup vdd 0 {vdd}\nCdiv div 0 3f\n")
check("unclosed control refused", raises(presc_run.circuit, "t\n.control\ntran 1p 1n\n.end\n"))

tmax, chg = presc_run.step_options(3.5e9)
check("3.5 GHz step under 3.27 ps, 0.3 steps off a whole fraction",
      3.0e-12 < tmax < 3.27e-12 and abs((1 / 3.5e9 / tmax) % 1 - 0.3) < 1e-6 and chg == 1e-14)
tmax, chg = presc_run.step_options(6.5e9)
check("6.5 GHz step under 3.27 ps", 3.0e-12 < tmax < 3.27e-12 and chg == 1e-14)
control, tstop = presc_run.seeded_control(6.5e9)
smaller, _ = presc_run.seeded_control(6.5e9, shrink=0.83)
check("a repeated run's maximum step shrinks",
      f"tran 1p {tstop:.6e} 0 {0.83 * tmax:.6e}" in smaller and f"tran 1p {tstop:.6e} 0 {tmax:.6e}" in control)
check("75 clk cycles a run", abs(tstop - 75 / 6.5e9) < 1e-18)
check("operating point fallback and gear before the run",
      control.index("optran 1 1 1 1p 1n 0") < control.index("tran 1p")
      and control.index("option method=gear") < control.index("tran 1p"))
check("every div rise cleared before its meas",
      all(control.index(f"let m_rise{k} = -1") < control.index(f"meas tran m_rise{k} ")
          for k in range(1, 6)))

# ================================================================================================
# Division check
# ================================================================================================
F     = 5e9
PER   = 1 / F
TSTOP = 75 * PER


def log(periods, start=1e-9, tend=TSTOP, missing=()):
    """A run's printed lines with div rises that many clk cycles apart."""
    rises, t = [start], start
    for n in periods:
        t += n * PER
        rises.append(t)
    out = [f"tran_end = {tend:.6e}"]
    for k, r in enumerate(rises, 1):
        out.append(f"div_rise{k}_ps = {-1e12 if k in missing else r * 1e12:.6f}")
    return "\n".join(out) + "\n"


good = log([17, 16, 17, 16])
wrong, error = presc_run.divisions(good, F, TSTOP)
check("right divisions", wrong == 0 and error < 1e-6)
wrong, error = presc_run.divisions(log([16, 16, 17, 16]), F, TSTOP)
check("one division by 16 for 17", wrong == 1 and abs(error - 1) < 1e-6)
wrong, error = presc_run.divisions(log([16, 17, 16, 17]), F, TSTOP)
check("swapped moduli, four wrong", wrong == 4 and abs(error - 1) < 1e-6)
wrong, error = presc_run.divisions(log([8.5, 8, 8.5, 8]), F, TSTOP)
check("half the ratio, four wrong", wrong == 4 and abs(error - 8.5) < 1e-6)
wrong, error = presc_run.divisions(log([34, 32, 17, 16], tend=2 * TSTOP), F, 2 * TSTOP)
check("twice the ratio, two wrong", wrong == 2 and abs(error - 17) < 1e-6)
wrong, _ = presc_run.divisions(log([17.1, 16, 17, 16]), F, TSTOP)
check("0.1 cycle off is inside the tolerance", wrong == 0)
wrong, _ = presc_run.divisions(log([17.3, 16, 17, 16]), F, TSTOP)
check("0.3 cycle off is wrong", wrong == 1)
wrong, _ = presc_run.divisions(log([17, 16, 17, 16], missing=(5,)), F, TSTOP)
check("a missing last edge, one cycle wrong", wrong == 1)
wrong, _ = presc_run.divisions(log([17, 16, 17, 16], missing=(3,)), F, TSTOP)
check("a missing middle edge, two cycles wrong", wrong == 2)
wrong, _ = presc_run.divisions(log([17, 16, 17, 16], missing=(1, 2, 3, 4, 5)), F, TSTOP)
check("no div edge, every cycle wrong", wrong == 4)
check("a short run refused", raises(presc_run.divisions, log([17, 16, 17, 16], tend=0.9 * TSTOP), F, TSTOP))
check("an edge after the end refused", raises(presc_run.divisions, log([17, 16, 17, 30]), F, TSTOP))
check("a missing rise refused", raises(presc_run.divisions, good.replace("div_rise3_ps", "div_rise9_ps"), F, TSTOP))
check("a missing end refused", raises(presc_run.divisions, good.replace("tran_end", "tran_stop"), F, TSTOP))
check("a garbled rise refused", raises(presc_run.divisions, good.replace("div_rise2_ps = ", "div_rise2_ps = x"), F, TSTOP))
check("a repeated rise refused", raises(presc_run.divisions, good + "div_rise2_ps = 5.0\n", F, TSTOP))
check("nan refused", raises(presc_run.divisions, good.replace("div_rise4_ps = ", "div_rise4_ps = nan #"), F, TSTOP))
check("empty log refused", raises(presc_run.divisions, "", F, TSTOP))

# ================================================================================================
# Worst seed and the sweep's figures
# ================================================================================================
a = {"seed": 1, "wrong": 0, "error": 0.02}
b = {"seed": 2, "wrong": 1, "error": 0.5}
c = {"seed": 3, "wrong": 0, "error": 0.05}
check("most wrong first", presc_run.worst([a, b, c])["seed"] == 2)
check("most wrong first, reversed", presc_run.worst([c, b, a])["seed"] == 2)
check("larger error among none wrong", presc_run.worst([a, c])["seed"] == 3)
check("larger error among none wrong, reversed", presc_run.worst([c, a])["seed"] == 3)
check("no run refused", raises(presc_run.worst, []))

sweep = "".join(f"{n} = {v}\n" for n, v in zip(presc_run.SWEEP, ["7", "3", "10", "0.0133", "5.77", "7.77"]))
found = presc_run.sweep_figures("f = 5 GHz: 16 and 17 1\n" + sweep)
check("sweep figures as printed", found["fmin_ghz"] == "3" and found["mc_window_hi_cycles"] == "7.77"
      and found["power_mw"] == "0.0133")
check("a missing sweep figure refused", raises(presc_run.sweep_figures, sweep.replace("power_mw", "power")))
check("a garbled sweep figure refused", raises(presc_run.sweep_figures, sweep.replace("= 7\n", "= 7x\n")))
check("a repeated sweep figure refused", raises(presc_run.sweep_figures, sweep + "fmax_ghz = 9\n"))

# ================================================================================================
# delvtrand on one device
# ================================================================================================
# An nmos_lvt and a pmos_lvt with a 20 mV offset, each with its gate driven 20 mV harder, must
# carry the current of their unshifted twins, and neither may without the stronger drive.
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
PAIR = """.subckt pair g gs gp gps d0 d1 d4 d2 d3 d5
N0 d0 g 0 0 nmos_lvt nfin=1
N1 d1 gs 0 0 nmos_lvt nfin=1
N4 d4 g 0 0 nmos_lvt nfin=1
N2 d2 gp 0 0 pmos_lvt nfin=1
N3 d3 gps 0 0 pmos_lvt nfin=1
N5 d5 gp 0 0 pmos_lvt nfin=1
.ends pair
"""
with tempfile.TemporaryDirectory() as folder:
    shifted = presc_run.seeded_netlist(PAIR, {"pair.n1": 0.02, "pair.n3": 0.02, "pair.n4": 0.02,
                                              "pair.n5": 0.02})
    deck = "\n".join([
        "delvtrand check", f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", shifted,
        "Vg g 0 0", "Vgs gs g 0.02", "Vgp gp g -0.7", "Vgps gps gp -0.02",
        "Vd0 d0 0 0.05", "Vd1 d1 0 0.05", "Vd4 d4 0 0.05",
        "Vd2 d2 0 -0.05", "Vd3 d3 0 -0.05", "Vd5 d5 0 -0.05",
        "X0 g gs gp gps d0 d1 d4 d2 d3 d5 pair",
        ".control", "dc Vg 0.2 0.4 0.05",
        "let n_twin = vecmax(abs(i(vd1)/i(vd0) - 1))", "echo \"n_twin = $&n_twin\"",
        "let n_bare = vecmin(abs(i(vd4)/i(vd0) - 1))", "echo \"n_bare = $&n_bare\"",
        "let p_twin = vecmax(abs(i(vd3)/i(vd2) - 1))", "echo \"p_twin = $&p_twin\"",
        "let p_bare = vecmin(abs(i(vd5)/i(vd2) - 1))", "echo \"p_bare = $&p_bare\"",
        ".endc", ".end", ""])
    Path(folder, "check.sp").write_text(deck)
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n"
                                          f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=120)
    text = run.stdout + run.stderr
    try:
        n_twin = presc_run.printed(text, "n_twin")
        n_bare = presc_run.printed(text, "n_bare")
        p_twin = presc_run.printed(text, "p_twin")
        p_bare = presc_run.printed(text, "p_bare")
    except RunError as error:
        check(f"delvtrand deck ran ({error})", False)
    else:
        print(f"delvtrand: twins within {max(n_twin, p_twin):.2e}, bare devices off by "
              f"{min(n_bare, p_bare):.3f} or more")
        check("nmos offset is 20 mV of gate drive", n_twin < 0.005 and n_bare > 0.05)
        check("pmos offset is 20 mV of gate drive", p_twin < 0.005 and p_bare > 0.05)

finish("presc_run_test")
