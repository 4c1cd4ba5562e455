#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# reset_test.sh : reset test of pll_ctrl in Icarus, with its planted check
# ------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

build=build/reset
rtl=(rtl/pll_sync.sv rtl/pll_rst_sync.sv rtl/pll_count.sv rtl/pll_mod.sv rtl/pll_ctrl.sv)
mkdir -p "$build/planted"

command -v iverilog >/dev/null || { echo "error: iverilog is not installed"; exit 1; }
command -v vvp      >/dev/null || { echo "error: vvp is not installed"; exit 1; }

# run one copy of the logic, print its log and return its count
run() {
  local name=$1; shift
  iverilog -g2012 -s reset_tb -o "$build/$name.vvp" tests/reset_tb.sv "$@"
  vvp -n "$build/$name.vvp" > "$build/$name.log"
  grep -q '^scenarios run: 8 of 8$' "$build/$name.log" || { echo "error: $name run incomplete"; cat "$build/$name.log"; exit 1; }
  sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$build/$name.log"
}

# ==========================================================================================
# Planted missing reset
# ==========================================================================================
# A copy of the logic without the kept tap's reset must show unknown vsel bits at power-up.
for f in "${rtl[@]}"; do cp "$f" "$build/planted/"; done
sed -i "s/tap           <= 7'd64;/tap           <= 7'bx;/" "$build/planted/pll_ctrl.sv"
if cmp -s rtl/pll_ctrl.sv "$build/planted/pll_ctrl.sv"; then
  echo "error: the planted missing reset did not apply"; exit 1
fi
planted=$(run planted "$build"/planted/*.sv)
[ -n "$planted" ] || { echo "error: the planted run printed no count"; exit 1; }
echo "planted missing tap reset: $planted unknown output bits counted"
if [ "$planted" -eq 0 ]; then
  echo "error: the reset test does not count the planted unknown"; exit 1
fi

# ==========================================================================================
# Logic as built
# ==========================================================================================
count=$(run product "${rtl[@]}")
[ -n "$count" ] || { echo "error: the reset test printed no count"; exit 1; }
grep '^scenario' "$build/product.log"
echo "reset_unknowns = $count"
