# ------------------------------------------------------------------------------------------------
# checks.py : pass and fail counts for the bench scripts' tests
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from loop_run import RunError  # noqa: E402

failed = []


def check(name, ok):
    if not ok:
        failed.append(name)
        print(f"FAIL {name}")


def raises(function, *args):
    try:
        function(*args)
    except RunError:
        return True
    return False


def finish(test):
    print(f"{test} failures = {len(failed)}")
    sys.exit(1 if failed else 0)
