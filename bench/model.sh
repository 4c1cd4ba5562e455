#!/bin/bash
# ------------------------------------------------------------------------------------------
# model.sh : block characterisation for the loop model, then the model
# ------------------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench=${MODEL_BENCH_BIN:-$root/build/model/model_bench}

fail() {
  echo "model.sh: $*" >&2
  exit 1
}

if [ ! -x "$bench" ]; then
  make -s -C "$root" model-lib > /dev/null || fail "could not build the model (make model-lib)"
fi

"$root/bench/characterise.sh" "$dir" all || fail "the characterisation failed"
cd "$dir"
"$bench" params.txt
