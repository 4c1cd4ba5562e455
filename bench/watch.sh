#!/bin/bash
# ------------------------------------------------------------------------------------------------
# watch.sh : a long run's progress once a minute
# ------------------------------------------------------------------------------------------------
# usage: bench/watch.sh LABEL FOLDER COMMAND [ARGS...]
# Runs COMMAND, passing its output through, and once a minute prints on stderr the time so far, the
# ngspice runs started under FOLDER (their logs) and the newest line of simulated time that a
# loop run there has printed within the last 90 s. Ends with COMMAND's status and the commit it started on.
set -u
label=$1 folder=$2
shift 2
commit="$(git rev-parse --short HEAD 2> /dev/null)$(git status --porcelain -- analog bench rtl model \
  2> /dev/null | grep -q . && echo ' with local changes')"
start=$SECONDS
"$@" &
pid=$!
shown=$SECONDS
while kill -0 $pid 2> /dev/null; do
  sleep 2
  if [ $((SECONDS - shown)) -ge 60 ]; then
    shown=$SECONDS
    logs=0 latest=""
    if [ -d "$folder" ]; then
      logs=$(find "$folder" -name '*.log' ! -name 'command.log' | wc -l)
      latest=$(find "$folder" -name 'command.log' -mmin -1.5 -exec grep -h -E ' ns simulated in ' {} + 2> /dev/null |
        tail -n 1)
    fi
    echo "$label: $((SECONDS - start)) s, $logs ngspice runs started${latest:+, $latest}" >&2
  fi
done
wait $pid
status=$?
echo "$label: ended with status $status after $((SECONDS - start)) s, commit $commit" >&2
exit $status
