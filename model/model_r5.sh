#!/bin/bash
# ------------------------------------------------------------------------------------------
# model_r5.sh : mode switches and temperature ramp at one corner
# ------------------------------------------------------------------------------------------
set -euo pipefail
corner=${1:?usage: model/model_r5.sh CORNER}
cd "$(dirname "$0")/.."
out=build/model_r5/$corner
r5=build/model/model_r5
[ -x "$r5" ] || { echo "model_r5.sh: $r5 is not built (make model-r5)" >&2; exit 1; }
mkdir -p "$out"

# characterisation at both ends of the range
# The model bench at each end gives the block parameters; its own figures are printed too.
params=()
for temp in -40 125; do
  run=$out/t$temp
  log=$out/t$temp.log
  rm -rf "$run"
  echo "model-r5: characterising $corner at $temp C (signoff sim, about a minute), in $run"
  signoff sim signoff/kayspreadsynth.toml model --corner "$corner" --at temp="$temp" \
    --out "$run" > "$log" 2>&1 &
  pid=$!
  start=$SECONDS
  while kill -0 "$pid" 2> /dev/null; do
    sleep 5
    if [ $(((SECONDS - start) % 30)) -lt 5 ] && [ $((SECONDS - start)) -ge 30 ]; then
      echo "model-r5: $corner at $temp C, $((SECONDS - start)) s"
    fi
  done
  wait "$pid" || true
  grep -E "^model $corner" "$log" || true
  found=$(find "$run/spec/model" -name params.txt -path "*${corner}_temp_${temp}*" | head -n 1)
  if [ -z "$found" ] || [ ! -s "$found" ]; then
    echo "model_r5.sh: no block parameters from $corner at $temp C (see $log)" >&2
    exit 1
  fi
  params+=("$found")
done

# switches and ramps
echo "model-r5: mode switches, then ramps of 1 ms, at $corner"
"$r5" "${params[0]}" "${params[1]}"
state=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain -- model bench analog rtl)" ] || state="$state with local changes"
echo "model-r5 $corner at commit $state"
