#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump_stimulus.py : writes bench/pump.sp from bench/pump.sp.in
# ------------------------------------------------------------------------------------------------
# The pump bench steps the trim code through eight slots and pulses up and dn in each, which is
# too many PWL points to keep by hand. Run from the project root after editing pump.sp.in.
import pathlib

first  = 3.0       # first slot start, ns
slot   = 7.0       # slot length, ns
edge   = 0.02      # edge time, ns


def wrap(points):
    lines = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def pulses(windows, high="{vdd}", low="0", inverted=False):
    rest, active = (high, low) if inverted else (low, high)
    points = [f"0 {rest}"]
    for start, stop in windows:
        points += [f"{start:.2f}n {rest}", f"{start + edge:.2f}n {active}",
                   f"{stop:.2f}n {active}", f"{stop + edge:.2f}n {rest}"]
    return wrap(points)


def trim_bit(bit):
    points = ["0 0"]
    for code in range(8):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        before = "{vdd}" if code > 0 and ((code - 1) >> bit) & 1 else "0"
        time = first + slot * code - 0.05
        points += [f"{time:.2f}n {before}", f"{time + 0.05:.2f}n {level}"]
    return wrap(points)


# both pulses, then dn alone, in each slot
both = [(first + slot * k + 5.0, first + slot * k + 5.8) for k in range(8)]
down = [(first + slot * k + 6.1, first + slot * k + 6.6) for k in range(8)]
every = sorted(both + down)

here = pathlib.Path(__file__).parent
text = (here / "pump.sp.in").read_text()
text = text.replace("@UP@", pulses(every)).replace("@UPB@", pulses(both, inverted=True))
text = text.replace("@DN@", pulses(every)).replace("@DNB@", pulses(every, inverted=True))
for bit in range(3):
    text = text.replace(f"@Q{bit}@", trim_bit(bit))
text = text.replace("@TEND@", f"{first + slot * 8:.0f}n").replace("pump.sp.in :", "pump.sp :", 1)
(here / "pump.sp").write_text(text)
