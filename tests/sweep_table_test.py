#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# sweep_table_test.py : known answers for the sweep tables
# ------------------------------------------------------------------------------------------------
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import sweep_table  # noqa: E402
from sweep_table import TableError  # noqa: E402

CASES  = ROOT / "tests/cases/sweeps"
CONFIG = str(CASES / "config.toml")
failures = 0


def check(name, ok):
    global failures
    if not ok:
        failures += 1
        print(f"FAIL {name}")


def raises(function, *args):
    try:
        function(*args)
    except TableError:
        return True
    return False


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def find(lines, *keys):
    found = [cells(line) for line in lines if cells(line)[:len(keys)] == list(keys)]
    return found[0] if len(found) == 1 else None


# configuration
check("corner benches only", sweep_table.corner_benches(CONFIG) == ["drv"])
rows = sweep_table.config_rows(CONFIG)
check("margin under a max", rows["drv_rise"].margin(26) == 4)
check("margin over a min", rows["drv_level"].margin(4.5) == -0.5)
check("no margin without a limit", rows["drv_duty"].margin(50) is None)
check("missing configuration refused", raises(sweep_table.config_rows, str(CASES / "none.toml")))

# crossings: a missed row, a run that stopped, a failed run beside met rows, a point never run
lines, misses = sweep_table.crossing_lines(CONFIG, CASES / "crossings", ["drv"], ["slow", "fast", "hot", "cold"])
check("missed row read", find(lines, "drv", "slow", "drv_rise") == ["drv", "slow", "drv_rise", "31.2", "ps",
                                                                     "at most 30", "miss"])
check("met row read", find(lines, "drv", "slow", "drv_level")[3:] == ["6.5", "", "at least 5", "pass"])
check("row without a limit printed", find(lines, "drv", "slow", "drv_duty")[6] == "printed")
check("unmeasured row is a miss with its reason",
      find(lines, "drv", "fast", "drv_rise")[6] == "miss: not measured (the run stopped at 1.2e-09 s)")
check("absent row is a miss with the run's fault",
      find(lines, "drv", "fast", "drv_level")[6].startswith("miss: no figure (the run stopped"))
check("failed run beside met rows is a miss", find(lines, "drv", "hot", "(run)") is not None)
check("point never run is a miss", find(lines, "drv", "cold", "drv_rise")[6].startswith("miss: the point did not run"))
check("miss count", misses == 8)
refused, misses = sweep_table.crossing_lines(CONFIG, CASES / "crossings", ["drv"], ["refused"])
check("refused point is a miss with signoff's reason", misses == 3 and find(refused, "drv", "refused", "drv_rise")[6]
      == "miss: no figure (signoff refused the point: the deck of bench drv never uses {cspread}, which this row "
         "or its corners set)")
check("bench without rows refused", raises(sweep_table.crossing_lines, CONFIG, CASES / "crossings", ["ring"], ["slow"]))

with tempfile.TemporaryDirectory() as folder:
    shutil.copy(CASES / "crossings/drv_slow.out", Path(folder, "drv_slow.out"))
    Path(folder, "drv_slow.status").write_text("1\n")
    good, _ = sweep_table.crossing_lines(CONFIG, folder, ["drv"], ["slow"])
    check("copied point reads the same", good[2:] == lines[2:5])
    text = Path(folder, "drv_slow.out").read_text()
    Path(folder, "drv_slow.out").write_text(text.replace("31.2 ps", "3l.2 ps"))
    check("garbled figure refused", raises(sweep_table.crossing_lines, CONFIG, folder, ["drv"], ["slow"]))
    Path(folder, "drv_slow.out").write_text(text.replace("(at most 30) at", "at"))
    check("row line without its limit refused", raises(sweep_table.crossing_lines, CONFIG, folder, ["drv"], ["slow"]))
    Path(folder, "drv_slow.out").write_text(text)
    Path(folder, "drv_slow.status").write_text("")
    check("empty status refused", raises(sweep_table.crossing_lines, CONFIG, folder, ["drv"], ["slow"]))

# doubled wire loads: worst of unequal points in both orders, each corner apart
lines, misses = sweep_table.wires_lines(CONFIG, CASES / "normal", CASES / "doubled", ["drv"])
check("max row takes the largest, listed last", find(lines, "drv_rise", "tt")[2:4] == ["18", "20.5"])
check("max row takes the largest, listed first", find(lines, "drv_rise", "ss")[2:4] == ["23", "26"])
check("min row takes the smallest", find(lines, "drv_level", "tt")[2:4] == ["7", "4.5"])
check("margins and their move", find(lines, "drv_rise", "ss")[6:] == ["+7", "+4", "-3"])
check("margin below its bar is negative", find(lines, "drv_level", "tt")[6:] == ["+2", "-0.5", "-2.5"])
check("row without a limit gives its range", find(lines, "drv_duty", "tt")[2:4] == ["48 to 52", "47"])
check("no corner invented", find(lines, "drv_level", "ss") is None)
check("no miss", misses == 0)
check("missing folder refused", raises(sweep_table.wires_lines, CONFIG, CASES / "none", CASES / "doubled", ["drv"]))

with tempfile.TemporaryDirectory() as folder:
    Path(folder, "spec").mkdir()
    text = (CASES / "doubled/drv/spec/values.csv").read_text()
    Path(folder, "spec/values.csv").write_text("\n".join(line for line in text.splitlines()
                                                         if not line.startswith("drv_level")) + "\n")
    lost, misses = sweep_table.wires_lines(CONFIG, CASES / "normal", folder, ["drv"])
    check("row lost at one load is a miss", misses == 1 and find(lost, "drv_level", "tt")[3] == "no figure")
    Path(folder, "spec/values.csv").write_text(text.replace("20.5", "nan"))
    check("nan refused", raises(sweep_table.wires_lines, CONFIG, CASES / "normal", folder, ["drv"]))
    Path(folder, "spec/values.csv").write_text(text.replace("20.5", "2O.5"))
    check("garbled value refused", raises(sweep_table.wires_lines, CONFIG, CASES / "normal", folder, ["drv"]))
    Path(folder, "spec/values.csv").write_text("name,value\n")
    check("other table refused", raises(sweep_table.wires_lines, CONFIG, CASES / "normal", folder, ["drv"]))

print(f"sweep_table_test failures = {failures}")
sys.exit(1 if failures else 0)
