#!/bin/bash
# ------------------------------------------------------------------------------------------
# characterise_test.sh : failure checks of bench/characterise.sh
# ------------------------------------------------------------------------------------------
# Each case must make the script exit non-zero and leave no measured.txt. The last line is
# "characterise_test: N passed, N failed".
set -uo pipefail
cd "$(dirname "$0")/.."

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

expect_failure() {
  local name=$1 folder=$work/$1
  shift
  if "$@" > "$work/$name.out" 2>&1; then
    echo "FAIL $name: the script exited 0"
    failed=$((failed + 1))
  elif [ -e "$folder/measured.txt" ]; then
    echo "FAIL $name: measured.txt was written"
    failed=$((failed + 1))
  else
    passed=$((passed + 1))
  fi
}

# corner files for a deck that stops at once
printf '* empty corner\n.include %s/asap7/models/ngspice/7nm_TT.pm\n.param vdd=0.7 rspread=1 cspread=1 cwire=0.15f\n' \
  "${PDK_ROOT:-/opt/pdk}" > "$work/header.spice"
printf '* corner without a model file\n.param vdd=0.7 rspread=1 cspread=1 cwire=0.15f\n' > "$work/no_model.spice"
printf '* no cells\n' > "$work/cells.spice"
corner=(env SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_VDD=0.7)

# cases
expect_failure subset     "${corner[@]}" bench/characterise.sh "$work/subset" every
expect_failure no_header  env -u SIGNOFF_HEADER SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_VDD=0.7 \
  bench/characterise.sh "$work/no_header" ring
expect_failure no_netlist "${corner[@]}" SIGNOFF_NETLIST="$work/missing.spice" \
  bench/characterise.sh "$work/no_netlist" ring
expect_failure no_cells   "${corner[@]}" bench/characterise.sh "$work/no_cells" ring
expect_failure no_model   "${corner[@]}" SIGNOFF_HEADER="$work/no_model.spice" \
  bench/characterise.sh "$work/no_model" ring

echo "characterise_test: $passed passed, $failed failed"
[ $failed = 0 ]
