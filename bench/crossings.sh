#!/bin/bash
# ------------------------------------------------------------------------------------------------
# crossings.sh : each block's shortest bench at the corner crossings
# ------------------------------------------------------------------------------------------------
# usage: bench/crossings.sh [-j POINTS] [BENCH...]
# POINTS signoff sim runs go at once (8 unless given), each a single point at -j 1, in
# build/crossings/BENCH_CROSSING. The table at the end reads every point's output, and a point
# without a figure is a miss. The exit status is 1 when any row missed or gave no figure.
set -u
cd "$(dirname "$0")/.."
config=signoff/kayspreadsynth.toml
out=build/crossings
points=8
if [ "${1:-}" = "-j" ]; then
  points=${2:?-j needs a number}
  shift 2
fi

# Blocks and their benches
# pfd, cp and lpf are covered by pump, which runs them with the bias as analog/pll.sp wires them.
# vco is covered by ring, buf and presc by presc, drv by drv, bias by bias while the sign-off has
# that bench, and the loop by inlock, the shorter of the two loop runs.
benches=("$@")
if [ ${#benches[@]} = 0 ]; then
  benches=(pump ring presc drv inlock)
  python3 bench/sweep_table.py benches $config | grep -qx bias && benches+=(bias)
fi

# Crossings
# The passive crossings keep the corner's own supply and temperature.
declare -A crossing=(
  [slow_cold]="--corner ss --at temp=-40"
  [fast_hot_low]="--corner ff --at temp=125 --at vdd=0.665"
  [ss_passives_low]="--corner ss --at temp=125 --at rspread=0.8 --at cspread=0.8"
  [ff_passives_high]="--corner ff --at temp=-40 --at rspread=1.2 --at cspread=1.2"
)
order=(slow_cold fast_hot_low ss_passives_low ff_passives_high)

# Points
mkdir -p $out
list=$out/points.txt
: > $list
for bench in "${benches[@]}"; do
  for name in "${order[@]}"; do
    rm -rf "$out/${bench}_$name" "$out/${bench}_$name".{out,status,cpu}
    echo "$bench $name ${crossing[$name]}" >> $list
  done
done

# One point: signoff sim's output in .log, its status in .status and its CPU-seconds in .cpu
run_point() {
  bench=$1 name=$2
  shift 2
  folder=build/crossings/${bench}_$name
  TIMEFORMAT='%U %S'
  { time signoff sim signoff/kayspreadsynth.toml "$bench" "$@" -j 1 --out "$folder" > "$folder.out" 2>&1
    echo $? > "$folder.status"; } 2> "$folder.cpu"
  echo "crossings: $bench $name ended with status $(cat "$folder.status")" >&2
}
export -f run_point

bench/watch.sh crossings $out xargs -a $list -L 1 -P "$points" bash -c 'run_point "$@"' run_point

# Table
echo
echo "CPU-seconds of each point (user and system):"
for bench in "${benches[@]}"; do
  for name in "${order[@]}"; do
    printf '%-8s %-17s %s\n' "$bench" "$name" \
      "$(awk '{ printf "%.1f", $1 + $2 }' "$out/${bench}_$name.cpu" 2> /dev/null || echo 'none')"
  done
done
echo
python3 bench/sweep_table.py crossings $config $out "$(IFS=,; echo "${benches[*]}")" \
  "$(IFS=,; echo "${order[*]}")"
status=$?
echo "crossings at commit $(git rev-parse --short HEAD)$(git status --porcelain -- analog bench rtl model \
  | grep -q . && echo ' with local changes')"
exit $status
