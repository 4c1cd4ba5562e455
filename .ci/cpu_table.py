#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# cpu_table.py : CPU-minutes of each bench from its run folders
# ------------------------------------------------------------------------------------------------
# A run folder is the deepest one that holds run.log or command.log. Its CPU time is the cpu_s figure it
# printed, else the sum of ngspice's "Total analysis time" lines in its log (a deck prints one
# before each reset, which zeroes it), else the sum of decks_cpu.txt, else
# the span of its files' times. The span is wall time, which overstates the CPU on a busy machine.
import os
import re
import sys
from collections import defaultdict

top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kayspreadsynth"
if not os.path.isdir(top):
    sys.exit(f"cpu_table: no run folder {top}")

figure = re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)")
analysis = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
deck = re.compile(r"cpu\s+([0-9.]+)\s*s")
totals = defaultdict(float)
runs = defaultdict(int)
kinds = defaultdict(set)

candidates = {}
for folder, _, files in os.walk(top):
    logs = [f for f in ("command.log", "run.log") if f in files]
    if logs:
        candidates[folder] = (files, logs)

# A fault's folder holds the log of its whole nested run above the run folders inside it.
leaves = [f for f in candidates
          if not any(other != f and other.startswith(f + os.sep) for other in candidates)]

for folder in leaves:
    files, logs = candidates[folder]
    seconds = None
    spent = None
    for name in logs:
        with open(os.path.join(folder, name), errors="replace") as text:
            for line in text:
                match = figure.match(line)
                if match:
                    seconds = float(match.group(1))
                match = analysis.match(line)
                if match:
                    spent = (spent or 0) + float(match.group(1))
    kind = "cpu"
    if seconds is None and spent is not None:
        seconds, kind = spent, "elapsed"
    if seconds is None and "decks_cpu.txt" in files:
        with open(os.path.join(folder, "decks_cpu.txt")) as text:
            seconds = sum(float(m.group(1)) for m in map(deck.search, text) if m)
    if seconds is None:
        times = [os.path.getmtime(os.path.join(folder, f)) for f in files]
        seconds, kind = max(times) - min(times), "elapsed"
    parts = os.path.relpath(folder, top).split(os.sep)
    if parts[0] == "faults" and "spec" in parts:
        label = f"fault {parts[1]}: {parts[parts.index('spec') + 1]}"
    elif "spec" in parts and parts.index("spec") + 1 < len(parts):
        label = parts[parts.index("spec") + 1]
    else:
        label = "/".join(parts[:2])
    totals[label] += seconds
    runs[label] += 1
    kinds[label].add(kind)

# ngspice's analysis time is elapsed time, which a machine running more processes than it has
# cores stretches, so those rows overstate their CPU.
print(f"  {'bench':<34} {'runs':>5} {'CPU-min':>8}  counted from")
for label in sorted(totals):
    source = " and ".join(sorted(kinds[label])).replace("cpu", "CPU time").replace("elapsed", "elapsed time")
    print(f"  {label:<34} {runs[label]:>5} {totals[label] / 60:>8.1f}  {source}")
print(f"  {'total':<34} {sum(runs.values()):>5} {sum(totals.values()) / 60:>8.1f}")
