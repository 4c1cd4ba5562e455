#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# reset_test.sh : reset test of pll_ctrl in Icarus, with its planted check
# ------------------------------------------------------------------------------------------
set -Eeuo pipefail
trap 'echo "error: the reset test stopped at line $LINENO" >&2' ERR
cd "$(dirname "$0")/.."

build=build/reset
rtl=(rtl/pll_sync.sv rtl/pll_rst_sync.sv rtl/pll_count.sv rtl/pll_mod.sv rtl/pll_ctrl.sv)
mkdir -p "$build/planted"

command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }
command -v vvp      >/dev/null || { echo "error: vvp is not installed" >&2; exit 1; }

# Runs one copy of the logic and leaves its count of unknown output bits in unknowns.
run() {
  local name=$1
  shift
  unknowns=""
  iverilog -g2012 -s reset_tb -o "$build/$name.vvp" tests/reset_tb.sv "$@"
  vvp -n "$build/$name.vvp" > "$build/$name.log"
  if ! grep -q '^scenarios run: 8 of 8$' "$build/$name.log"; then
    echo "error: the $name run did not finish" >&2
    cat "$build/$name.log" >&2
    exit 1
  fi
  unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$build/$name.log")
  [ -n "$unknowns" ] || { echo "error: the $name run printed no count" >&2; exit 1; }
}

# ==========================================================================================
# Planted missing reset
# ==========================================================================================
# A copy of the logic without the kept tap's reset must show unknown vsel bits at power-up.
for f in "${rtl[@]}"; do cp "$f" "$build/planted/"; done
sed -i "s/tap           <= 7'd64;/tap           <= 7'bx;/" "$build/planted/pll_ctrl.sv"
if cmp -s rtl/pll_ctrl.sv "$build/planted/pll_ctrl.sv"; then
  echo "error: the planted missing reset did not apply" >&2
  exit 1
fi
run planted "$build"/planted/*.sv
echo "planted missing tap reset: $unknowns unknown output bits counted"
if [ "$unknowns" -eq 0 ]; then
  echo "error: the reset test does not count the planted unknown" >&2
  exit 1
fi

# ==========================================================================================
# Logic as built
# ==========================================================================================
run product "${rtl[@]}"
grep '^scenario ' "$build/product.log"
echo "reset_unknowns = $unknowns"
