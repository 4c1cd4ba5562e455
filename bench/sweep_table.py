#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# sweep_table.py : tables of the crossings and wires2x runs
# ------------------------------------------------------------------------------------------------
"""Writes the result tables of make crossings and make wires2x from their signoff sim runs.

usage: sweep_table.py benches CONFIG
       sweep_table.py crossings CONFIG FOLDER BENCHES CROSSINGS
       sweep_table.py wires2x CONFIG NORMAL DOUBLED BENCHES
BENCHES and CROSSINGS are lists with commas. Paths are taken from the project's root.

benches prints the configuration's benches that run at corners, one a line.
crossings reads FOLDER/BENCH_CROSSING.out (signoff sim's output) and FOLDER/BENCH_CROSSING.status
(its exit status) for every point. wires2x reads spec/values.csv in NORMAL and DOUBLED and in
their subfolders, which may be one signoff sim folder a bench or a sign-off run's folder. Any point or row that gave
no figure is a miss with its reason, and the exit status is 1 when one is found.
"""

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_LINE   = re.compile(r"^row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
FIGURE     = re.compile(r"^(\S+)(?: (\S+))? \(([^()]*)\) at (.+?)(?:; .*)?$")
GROUP_LINE = re.compile(r"^(\S+) (\S+)(?: \S+=\S+)*: (?:(\d+) of (\d+) runs failed: )?(.*)$")


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    low: float | None
    high: float | None

    @property
    def limit(self):
        words = [f"at least {self.low:g}" if self.low is not None else "",
                 f"at most {self.high:g}" if self.high is not None else ""]
        return ", ".join(word for word in words if word) or "no limit"

    def margin(self, value):
        """Distance to the nearer bar, negative outside, None for a row without one."""
        bars = [value - self.low if self.low is not None else None,
                self.high - value if self.high is not None else None]
        bars = [bar for bar in bars if bar is not None]
        return min(bars) if bars else None


# ================================================================================================
# Configuration
# ================================================================================================
def load_config(path):
    """Benches and rows of a configuration and the files it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}")
    benches, rows = list(config.get("bench", [])), list(config.get("spec", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_benches, more_rows = load_config(name)
        benches += more_benches
        rows += more_rows
    return benches, rows


def config_rows(path):
    _, entries = load_config(path)
    rows = {}
    for entry in entries:
        bench, _, _ = entry["figure"].rpartition(".")
        rows[entry["name"]] = Row(entry["name"], bench, entry.get("unit", ""), entry.get("min"),
                                  entry.get("max"))
    return rows


def corner_benches(path):
    benches, _ = load_config(path)
    return [bench["name"] for bench in benches if "no_corners" not in bench]


# ================================================================================================
# Crossings
# ================================================================================================
def read_point(log_text, status_text, where):
    """Row results of one signoff sim output: {row: (status, value, unit, limit, where, reason)}."""
    results, faults = {}, []
    for line in log_text.splitlines():
        found = ROW_LINE.match(line)
        if found:
            name, status, _, rest = found.groups()
            if status == "not measured":
                results[name] = ("not measured", None, "", "", "", rest)
                continue
            figure = FIGURE.match(rest)
            if not figure:
                raise TableError(f"{where}: unparsed row line: {line}")
            text, unit, limit, at = figure.groups()
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{where}: row {name} has no number: {text}")
            if not math.isfinite(value):
                raise TableError(f"{where}: row {name} is not finite: {text}")
            results[name] = (status, value, unit or "", limit, at, "")
        elif line.startswith("row "):
            raise TableError(f"{where}: unparsed row line: {line}")
        elif line.startswith("SIGNOFF ERROR: "):
            faults.insert(0, "signoff refused the point: " + line.removeprefix("SIGNOFF ERROR: "))
        else:
            # A group's line holds its figures as name=value, or the first failed run's fault.
            group = GROUP_LINE.match(line)
            if group and (group.group(3) or not re.match(r"\w+=", group.group(5))):
                faults.append(group.group(5))
    try:
        status = int(status_text.strip())
    except ValueError:
        raise TableError(f"{where}: no exit status")
    return results, faults, status


def crossing_lines(config, folder, benches, crossings):
    rows, lines, misses = config_rows(config), [], 0
    lines.append("| bench | crossing | row | figure | unit | limit | status |")
    lines.append("|---|---|---|---|---|---|---|")
    for bench in benches:
        expected = [row for row in rows.values() if row.bench == bench]
        if not expected:
            raise TableError(f"{bench}: no row of {config} reads this bench")
        for crossing in crossings:
            point = Path(folder, f"{bench}_{crossing}")
            where = point.name
            try:
                log_text = Path(f"{point}.out").read_text(errors="replace")
                status_text = Path(f"{point}.status").read_text()
            except OSError as error:
                for row in expected:
                    lines.append(f"| {bench} | {crossing} | {row.name} | | {row.unit} | {row.limit} | "
                                 f"miss: the point did not run ({error.strerror}) |")
                    misses += 1
                continue
            results, faults, status = read_point(log_text, status_text, where)
            reason = faults[0] if faults else f"signoff sim ended with status {status}"
            for row in expected:
                if row.name not in results:
                    lines.append(f"| {bench} | {crossing} | {row.name} | | {row.unit} | {row.limit} | "
                                 f"miss: no figure ({reason}) |")
                    misses += 1
                    continue
                state, value, unit, limit, _, why = results[row.name]
                if value is None:
                    lines.append(f"| {bench} | {crossing} | {row.name} | | {row.unit} | {row.limit} | "
                                 f"miss: not measured ({why}) |")
                    misses += 1
                    continue
                word = {"met": "pass", "missed": "miss", "measured": "printed"}[state]
                misses += state == "missed"
                lines.append(f"| {bench} | {crossing} | {row.name} | {value:.5g} | {unit} | {limit} | {word} |")
            if status != 0 and not any(results.get(row.name, ("",))[0] == "missed" for row in expected) \
                    and all(row.name in results and results[row.name][1] is not None for row in expected):
                lines.append(f"| {bench} | {crossing} | (run) | | | | miss: {reason} |")
                misses += 1
    return lines, misses


# ================================================================================================
# Doubled wire loads
# ================================================================================================
def read_values(folder):
    """{(row, corner): [values]} from every spec/values.csv under FOLDER."""
    files = sorted([*Path(folder).glob("spec/values.csv"), *Path(folder).glob("*/spec/values.csv")])
    if not files:
        raise TableError(f"{folder}: no spec/values.csv")
    values = {}
    for path in files:
        with open(path, newline="") as stream:
            table = csv.DictReader(stream)
            if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
                raise TableError(f"{path}: not a values table")
            for line in table:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: row {line['row']} has no number: {line['value']}")
                corner = (line["where"] or "").split(" ")[0]
                if not corner or not math.isfinite(value):
                    raise TableError(f"{path}: row {line['row']} has a garbled point: {line['where']}")
                values.setdefault((line["row"], corner), []).append(value)
    return values


def worst(row, numbers):
    """The value nearest a bar, or the range for a row without one."""
    if row.low is None and row.high is None:
        return f"{min(numbers):.5g}" + (f" to {max(numbers):.5g}" if max(numbers) != min(numbers) else ""), None
    value = min(numbers, key=row.margin)
    return f"{value:.5g}", row.margin(value)


def wires_lines(config, normal, doubled, benches):
    rows = config_rows(config)
    normal_values, doubled_values = read_values(normal), read_values(doubled)
    lines, misses = [], 0
    lines.append("| row | corner | at 0.15 fF | at 0.3 fF | unit | limit | margin at 0.15 fF | "
                 "margin at 0.3 fF | margin moved |")
    lines.append("|---|---|---|---|---|---|---|---|---|")
    for row in rows.values():
        if row.bench not in benches:
            continue
        corners = sorted({corner for name, corner in [*normal_values, *doubled_values] if name == row.name},
                         key=lambda corner: ["tt", "ss", "ff"].index(corner) if corner in ("tt", "ss", "ff") else 9)
        if not corners:
            lines.append(f"| {row.name} | | | | {row.unit} | {row.limit} | | | miss: no figure at either load |")
            misses += 1
            continue
        for corner in corners:
            cells, margins = [], []
            for side in (normal_values, doubled_values):
                numbers = side.get((row.name, corner))
                if not numbers:
                    cells.append("no figure")
                    margins.append(None)
                    misses += 1
                    continue
                text, margin = worst(row, numbers)
                cells.append(text)
                margins.append(margin)
            shown = [f"{margin:+.4g}" if margin is not None else "" for margin in margins]
            moved = f"{margins[1] - margins[0]:+.4g}" if None not in margins else ""
            lines.append(f"| {row.name} | {corner} | {cells[0]} | {cells[1]} | {row.unit} | {row.limit} | "
                         f"{shown[0]} | {shown[1]} | {moved} |")
    return lines, misses


# ================================================================================================
# Main
# ================================================================================================
def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "benches":
            print("\n".join(corner_benches(argv[2])))
            return 0
        if len(argv) >= 4 and argv[1] == "crossings":
            benches = argv[4].split(",") if len(argv) > 4 else None
            crossings = argv[5].split(",") if len(argv) > 5 else None
            if not benches or not crossings:
                raise TableError("crossings needs CONFIG FOLDER BENCHES CROSSINGS, with commas")
            lines, misses = crossing_lines(argv[2], argv[3], benches, crossings)
        elif len(argv) == 6 and argv[1] == "wires2x":
            lines, misses = wires_lines(argv[2], argv[3], argv[4], argv[5].split(","))
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except TableError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
