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
LABELS  = ["cold", "room", "hot"]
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


# Process sense
# One nmos_lvt fin at 0.7 V draws 31.9 to 35.7 uA at ss, 40.3 to 45.3 uA at tt and 51.2 to 58.1 uA
# at ff from -40 to 125 C (bench/process_sense.sp). Only the model file moves it, so a crossing of
# supply, temperature or passives keeps the corner's own waveform.
SENSE_SS_TT = 38e-6
SENSE_TT_FF = 48e-6
CORNER_CODE = {"ff": 0, "tt": 1, "ss": 2}


def pick(choices):
    """One expression over the sensed corner, from the expressions of ff, tt and ss."""
    return f"(v(corner) < 0.5 ? {choices['ff']} : (v(corner) > 1.5 ? {choices['ss']} : {choices['tt']}))"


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
        "* scale with fclk as the band bank scales them. The corner is told from the current of a",
        "* sensing fin, which only the model file sets, and the temperature is the nearest of -40, 25",
        "* and 125 C. The values below, one a point, are rise and fall as shares of the period, duty",
        "* and levels in percent of vdd, and the resistance in ohms.",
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
    for temp, label in zip(TEMPS, LABELS):
        lines += ["", "* " + "="*96, f"* {temp} C", "* " + "="*96]
        for corner in CORNERS:
            p, name = points[(corner, temp)], f"{label}_{corner}"
            lines += [
                f".param {name}_rise   = {p['src_rise_period']:.4f}",
                f".param {name}_fall   = {p['src_fall_period']:.4f}",
                f".param {name}_duty   = {p['src_duty_pct']/100:.4f}",
                f".param {name}_top    = {p['src_top_pct']/100:.4f}",
                f".param {name}_bottom = {p['src_bottom_pct']/100:.4f}",
                f".param {name}_r      = {0.5*(p['src_rup_ohm'] + p['src_rdn_ohm']):.1f}",
                f".param {name}_tr     = {{{name}_rise*per*({name}_top - {name}_bottom)/0.6}}",
                f".param {name}_tf     = {{{name}_fall*per*({name}_top - {name}_bottom)/0.6}}",
                f".param {name}_share  = {{({name}_top - 0.5)/({name}_top - {name}_bottom)}}",
                f".param {name}_pw     = {{{name}_duty*per - {name}_share*({name}_tr + {name}_tf)}}",
                f"V{name:8s} {name:8s} vss  PULSE({{{name}_bottom*vdd}} {{{name}_top*vdd}} 0 {{{name}_tr}} "
                f"{{{name}_tf}} {{{name}_pw}} {{per}})",
            ]
    waves = {label: pick({c: f"v({label}_{c})" for c in CORNERS}) for label in LABELS}
    resistances = {label: pick({c: f"{{{label}_{c}_r}}" for c in CORNERS}) for label in LABELS}
    lines += [
        "",
        "* " + "="*96,
        "* Corner",
        "* " + "="*96,
        f"* The sensing fin reads ss below {SENSE_SS_TT*1e6:g} uA and ff above {SENSE_TT_FF*1e6:g} uA. The corner is not",
        "* read from rspread, which a crossing of the passives moves.",
        "Vsense  sense   vss     0.7",
        "Nsense  sense   sense   vss     vss     nmos_lvt        nfin=1",
        f"Bcorner corner  vss     V = abs(i(Vsense)) < {SENSE_SS_TT:g} ? {CORNER_CODE['ss']} : "
        f"(abs(i(Vsense)) > {SENSE_TT_FF:g} ? {CORNER_CODE['ff']} : {CORNER_CODE['tt']})",
        "",
        "* " + "="*96,
        "* Output",
        "* " + "="*96,
        "* The temperature and corner pick a waveform and a resistance. Both are constant through a",
        "* run, so neither choice switches during it.",
        f"Bpick   pick    vss     V = temper < -7.5 ? {waves['cold']} :",
        f"+ (temper < 75 ? {waves['room']} : {waves['hot']})",
        "Bout    pick    out     I = v(pick, out)/(temper < -7.5 ? " + resistances["cold"] + " :",
        f"+ (temper < 75 ? {resistances['room']} : {resistances['hot']}))",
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
