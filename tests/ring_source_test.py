#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ring_source_test.py : known answers for the ring source's writer
# ------------------------------------------------------------------------------------------------
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ring_source  # noqa: E402
from ring_source import SourceError  # noqa: E402

failures = 0


def check(name, ok):
    global failures
    if not ok:
        failures += 1
        print(f"FAIL {name}")


def raises(function, *args):
    try:
        function(*args)
    except SourceError:
        return True
    return False


def log(rise=0.14, fall=0.24, duty=50.3, top=94.8, bottom=-7.4, rup=74.0, rdn=68.0, f=5.11):
    return (f"src_fghz = {f}\nsrc_rise_ps = 27.6\nsrc_rise_period = {rise}\n"
            f"src_fall_period = {fall}\nsrc_duty_pct = {duty}\nsrc_top_pct = {top}\n"
            f"src_bottom_pct = {bottom}\nsrc_rup_ohm = {rup}\nsrc_rdn_ohm = {rdn}\n")


# one point's figures
p = ring_source.point_figures(log(), "case")
check("rise read", p["src_rise_period"] == 0.14)
check("fall read", p["src_fall_period"] == 0.24)
check("failed run refused", raises(ring_source.point_figures, log(f=-1), "case"))
check("missing figure refused", raises(ring_source.point_figures, log().replace("src_rdn", "x"), "case"))
check("repeated figure refused", raises(ring_source.point_figures, log() + "src_duty_pct = 50\n", "case"))
check("garbled figure refused", raises(ring_source.point_figures, log(duty="5O.3"), "case"))
check("nan refused", raises(ring_source.point_figures, log(top="nan"), "case"))
check("edges too slow for a period refused",
      raises(ring_source.point_figures, log(rise=0.45, fall=0.45), "case"))

# whole table, with the corners told apart and each temperature in its own waveform
with tempfile.TemporaryDirectory() as folder:
    for i, corner in enumerate(ring_source.CORNERS):
        for j, temp in enumerate(ring_source.TEMPS):
            run = Path(folder, f"{corner}_{temp}", "spec", "ring_edges", "point")
            run.mkdir(parents=True)
            (run / "run.log").write_text(log(rise=0.10 + 0.01*i + 0.001*j, rup=60.0 + 10*i + j,
                                             rdn=62.0 + 10*i + j))
    text = ring_source.include(ring_source.read_points(folder), "0000000")
    check("cold rise of each corner", all(f".param cold_{c}_rise   = {v}" in text for c, v in
                                          (("tt", "0.1000"), ("ss", "0.1100"), ("ff", "0.1200"))))
    check("hot rise of each corner", all(f".param hot_{c}_rise   = {v}" in text for c, v in
                                         (("tt", "0.1020"), ("ss", "0.1120"), ("ff", "0.1220"))))
    check("room resistance is the mean of both", all(f".param room_{c}_r      = {v}" in text for c, v in
                                                     (("tt", "62.0"), ("ss", "72.0"), ("ff", "82.0"))))
    check("corner not read from rspread",
          not any("rspread" in line for line in text.splitlines() if not line.startswith("*")))
    check("corner from the sensing fin", "Nsense  sense   sense   vss     vss     nmos_lvt        nfin=1" in text
          and "V = abs(i(Vsense)) < 3.8e-05 ? 2 : (abs(i(Vsense)) > 4.8e-05 ? 0 : 1)" in text)
    check("sensed corner picks ff, ss and tt in that order",
          "(v(corner) < 0.5 ? v(cold_ff) : (v(corner) > 1.5 ? v(cold_ss) : v(cold_tt)))" in text)
    check("resistance picked the same way",
          "(v(corner) < 0.5 ? {hot_ff_r} : (v(corner) > 1.5 ? {hot_ss_r} : {hot_tt_r}))" in text)
    check("nine waveforms", len(re.findall(r"(?m)^V(cold|room|hot)_(tt|ss|ff)\s", text)) == 9)
    check("subcircuit closed", text.rstrip().endswith(".ends ring_source"))
    Path(folder, "ss_25", "spec", "ring_edges", "point", "run.log").unlink()
    check("missing point refused", raises(ring_source.read_points, folder))

print(f"ring_source_test failures = {failures}")
sys.exit(1 if failures else 0)
