#!/bin/bash
# ------------------------------------------------------------------------------------------------
# wires2x.sh : every bench with its wire loads doubled
# ------------------------------------------------------------------------------------------------
# usage: bench/wires2x.sh [-j CORES] [--normal FOLDER] [BENCH...]
# Each bench runs at its rows' own corners and temperatures with cwire at 0.3 fF, in
# build/wires2x/doubled/BENCH, and again at the corners' 0.15 fF in build/wires2x/normal/BENCH,
# unless --normal names a sign-off run's folder (build/signoff/kayspreadsynth, say) whose figures
# then stand for the normal load. Benches that simulate no corner are left out. The table is
# recorded and gates nothing, but a row without a figure at either load ends with status 1.
set -u
cd "$(dirname "$0")/.."
config=signoff/kayspreadsynth.toml
out=build/wires2x
cores=8
normal=""
while [ $# -gt 0 ]; do
  case $1 in
    -j)       cores=${2:?-j needs a number}; shift 2 ;;
    --normal) normal=${2:?--normal needs a folder}; shift 2 ;;
    *)        break ;;
  esac
done
if [ -n "$normal" ] && [ -z "$(find "$normal" -maxdepth 3 -path '*/spec/values.csv' -print -quit 2> /dev/null)" ]; then
  echo "wires2x: $normal holds no spec/values.csv of a sign-off run" >&2
  exit 1
fi
benches=("$@")
if [ ${#benches[@]} = 0 ]; then
  mapfile -t benches < <(python3 bench/sweep_table.py benches $config)
  [ ${#benches[@]} -gt 0 ] || { echo "wires2x: no bench found in $config" >&2; exit 1; }
fi

# Runs
# One bench at a time, each over all its points with -j CORES. watch.sh runs them in a shell of
# its own, so the function and its settings are exported.
runs() {
  failed=0
  for bench in $benches_list; do
    for load in doubled normal; do
      [ $load = normal ] && [ -n "$normal" ] && continue
      at=()
      [ $load = doubled ] && at=(--at cwire=0.3e-15)
      folder=$out/$load/$bench
      rm -rf "$folder" "$folder".{out,cpu}
      mkdir -p $out/$load
      TIMEFORMAT='%U %S'
      { time signoff sim $config "$bench" "${at[@]}" -j "$cores" --out "$folder" > "$folder.out" 2>&1
        status=$?; } 2> "$folder.cpu"
      echo "wires2x: $bench at the $load load ended with status $status" >&2
      [ $status -le 1 ] || failed=1
    done
  done
  return $failed
}
export -f runs
export config out cores normal benches_list="${benches[*]}"
bench/watch.sh wires2x $out bash -c runs
ran=$?

# Table
echo
echo "CPU-seconds of each bench, all its points (user and system):"
for bench in "${benches[@]}"; do
  for load in doubled normal; do
    [ -f "$out/$load/$bench.cpu" ] || continue
    printf '%-8s %-8s %s\n' "$bench" "$load" "$(awk '{ printf "%.1f", $1 + $2 }' "$out/$load/$bench.cpu")"
  done
done
echo
echo "normal load from ${normal:-$out/normal}, doubled load from $out/doubled"
python3 bench/sweep_table.py wires2x $config "${normal:-$out/normal}" $out/doubled \
  "$(IFS=,; echo "${benches[*]}")"
status=$?
echo "wires2x at commit $(git rev-parse --short HEAD)$(git status --porcelain -- analog bench rtl model \
  | grep -q . && echo ' with local changes')"
[ $ran = 0 ] || { echo "wires2x: a signoff sim run ended with an error" >&2; exit 1; }
exit $status
