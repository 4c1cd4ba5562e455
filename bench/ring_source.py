#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ring_source.py : writes the ring-like clock source from ring_edges runs
# ------------------------------------------------------------------------------------------------
"""Reads the src_ figures of bench/ring_edges.sp at every corner at -40, 25 and 125 C, from the
run folders that make ring-source leaves, and writes bench/ring_source.inc on stdout.

usage: ring_source.py FOLDER COMMIT
FOLDER holds one signoff sim output folder a point, named CORNER_TEMP (tt_-40, ss_125, ...).
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
TEMPS   = [-40, 25, 125]
FIGURES = ["src_fghz", "src_rise_period", "src_fall_period", "src_duty_pct", "src_top_pct",
           "src_bottom_pct", "src_rup_ohm", "src_rdn_ohm"]


class SourceError(Exception):
    pass


def point_figures(text, where):
    """The src_ figures of one ring_edges log, each printed once as a finite number."""
    out = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise SourceError(f"{where}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise SourceError(f"{where}: {name} is not a number: {found[0]}")
        if not math.isfinite(value):
            raise SourceError(f"{where}: {name} is not finite: {found[0]}")
        out[name] = value
    if out["src_fghz"] <= 0 or out["src_rise_period"] <= 0 or out["src_fall_period"] <= 0:
        raise SourceError(f"{where}: the run failed (a frequency or edge of -1)")
    if not 30 < out["src_duty_pct"] < 70 or out["src_top_pct"] < 60 or out["src_bottom_pct"] > 40:
        raise SourceError(f"{where}: duty or levels out of any clock's range")
    if out["src_rup_ohm"] <= 0 or out["src_rdn_ohm"] <= 0:
        raise SourceError(f"{where}: no output resistance")
    span = (out["src_top_pct"] - out["src_bottom_pct"])/60
    share = (out["src_top_pct"] - 50)/(out["src_top_pct"] - out["src_bottom_pct"])
    ramps = span*(out["src_rise_period"] + out["src_fall_period"])
    flat = out["src_duty_pct"]/100 - share*ramps
    if flat <= 0 or ramps + flat >= 1:
        raise SourceError(f"{where}: the edges do not fit a trapezoid in one period")
    return out


def read_points(folder):
    points = {}
    for corner in CORNERS:
        for temp in TEMPS:
            where = f"{corner}_{temp}"
            logs = sorted(Path(folder, where).glob("spec/ring_edges/*/run.log"))
            if len(logs) != 1:
                raise SourceError(f"{where}: {len(logs)} ring_edges logs in {folder}")
            points[(corner, temp)] = point_figures(logs[0].read_text(errors="replace"), where)
    return points


def pick(values, fmt):
    """One expression over the corners, keyed on rspread as the corners set it."""
    tt, ss, ff = (fmt.format(values[c]) for c in CORNERS)
    return f"{{rspread < 0.9 ? {ff} : (rspread > 1.1 ? {ss} : {tt})}}"


def include(points, commit):
    lines = [
        "* " + "-"*96,
        "* ring_source.inc : the ring's output as a clock source",
        "* " + "-"*96,
        "* Written by bench/ring_source.py (make ring-source) from the runs of bench/ring_edges.sp at",
        f"* every corner at -40, 25 and 125 C, commit {commit}. Write it again after any change to the",
        "* ring, buffer, prescaler or driver.",
        "",
        "* A trapezoid with the ring's 20 to 80 % edges, its levels and its duty at vdd/2, taken at",
        "* vctrl 0.35 V in the band nearest 5 GHz, drives out through the ring's output resistance,",
        "* the mean of its pull-up and pull-down. Edges are kept as shares of the period, so that they",
        "* scale with fclk as the band bank scales them. The corner is read from rspread as the corners",
        "* set it (ff 0.8, tt 1.0, ss 1.2), and the temperature is the nearest of -40, 25 and 125 C.",
        "* The values below, one a point, are rise and fall as shares of the period, duty and levels",
        "* in percent of vdd, and the resistance in ohms.",
        "*",
        "* point        f, GHz   rise    fall    duty    top     bottom  R",
    ]
    for corner in CORNERS:
        for temp in TEMPS:
            p = points[(corner, temp)]
            r = 0.5*(p["src_rup_ohm"] + p["src_rdn_ohm"])
            lines.append(f"* {corner:3s} {temp:4d} C   {p['src_fghz']:6.3f}   "
                         f"{p['src_rise_period']:.4f}  {p['src_fall_period']:.4f}  "
                         f"{p['src_duty_pct']:6.2f}  {p['src_top_pct']:6.2f}  "
                         f"{p['src_bottom_pct']:6.2f}  {r:5.1f}")
    lines += ["", ".subckt ring_source out vss fclk=5e9", ".param per={1/fclk}"]
    for temp, label in zip(TEMPS, ["cold", "room", "hot"]):
        values = {c: points[(c, temp)] for c in CORNERS}
        lines += [
            "",
            "* " + "="*96,
            f"* {temp} C",
            "* " + "="*96,
            f".param {label}_rise   = " + pick({c: v["src_rise_period"] for c, v in values.items()}, "{:.4f}"),
            f".param {label}_fall   = " + pick({c: v["src_fall_period"] for c, v in values.items()}, "{:.4f}"),
            f".param {label}_duty   = " + pick({c: v["src_duty_pct"]/100 for c, v in values.items()}, "{:.4f}"),
            f".param {label}_top    = " + pick({c: v["src_top_pct"]/100 for c, v in values.items()}, "{:.4f}"),
            f".param {label}_bottom = " + pick({c: v["src_bottom_pct"]/100 for c, v in values.items()}, "{:.4f}"),
            f".param {label}_r      = " + pick({c: 0.5*(v["src_rup_ohm"] + v["src_rdn_ohm"])
                                                 for c, v in values.items()}, "{:.1f}"),
            f".param {label}_tr     = {{{label}_rise*per*({label}_top - {label}_bottom)/0.6}}",
            f".param {label}_tf     = {{{label}_fall*per*({label}_top - {label}_bottom)/0.6}}",
            f".param {label}_share  = {{({label}_top - 0.5)/({label}_top - {label}_bottom)}}",
            f".param {label}_pw     = {{{label}_duty*per - {label}_share*({label}_tr + {label}_tf)}}",
            f"V{label:5s} {label:5s} vss  PULSE({{{label}_bottom*vdd}} {{{label}_top*vdd}} 0 {{{label}_tr}} "
            f"{{{label}_tf}} {{{label}_pw}} {{per}})",
        ]
    lines += [
        "",
        "* " + "="*96,
        "* Output",
        "* " + "="*96,
        "* The temperature picks a waveform and a resistance. temper is constant through a run, so",
        "* neither choice switches during it.",
        "Bpick   pick    vss  V = temper < -7.5 ? v(cold) : (temper < 75 ? v(room) : v(hot))",
        "Bout    pick    out  I = v(pick, out)/(temper < -7.5 ? {cold_r} : (temper < 75 ? {room_r} : {hot_r}))",
        ".ends ring_source",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        points = read_points(argv[1])
    except (SourceError, OSError) as error:
        print(f"ring_source: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(include(points, argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
