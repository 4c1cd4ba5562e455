#!/bin/bash
# ------------------------------------------------------------------------------------------
# characterise.sh : block decks for the loop model at one corner
# ------------------------------------------------------------------------------------------
# Usage: bench/characterise.sh FOLDER [all|ring]
#
# Runs the char_*.sp decks of bench/ in FOLDER at the corner of $SIGNOFF_HEADER,
# $SIGNOFF_NETLIST and $SIGNOFF_VDD, and writes FOLDER/measured.txt. "all" also writes
# FOLDER/params.txt for the loop model. "ring" runs only the bias deck, for vcal, and the
# ring decks.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:?usage: characterise.sh FOLDER [all|ring]}
subset=${2:-all}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:-unknown}
temp=${SIGNOFF_TEMP:-unknown}
builder=${MODEL_PARAMS_BIN:-$root/build/model/model_params}
guard=$root/build/va/step_guard.osdi

fail() {
  echo "characterise.sh: $*" >&2
  exit 1
}

# The ff model file's sharper edges take a finer step (bench/char_ring.sp). It is read from the
# header's model file, since the crossings of supply and passives keep the corner's transistors.
case $(grep -ciE '^\.include[[:space:]]+[^[:space:]]*7nm_FF\.pm[[:space:]]*$' "$header") in
  1) fast_process=1 ;;
  0) grep -qiE '^\.include[[:space:]]+[^[:space:]]*7nm_(TT|SS)\.pm[[:space:]]*$' "$header" ||
       fail "$header loads no model file of the kit"
     fast_process=0 ;;
  *) fail "$header loads more than one ff model file" ;;
esac

case $subset in
  all | ring) ;;
  *) fail "unknown subset $subset (all or ring)" ;;
esac
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
if [ $subset = all ] && [ ! -x "$builder" ]; then
  make -s -C "$root" model-lib > /dev/null || fail "could not build the model (make model-lib)"
fi
if [ $subset = all ] && [ ! -f "$guard" ]; then
  make -s -C "$root" build/va/step_guard.osdi > /dev/null ||
    fail "could not build the pump deck's step bound (make build/va/step_guard.osdi)"
fi

mkdir -p "$dir"
cd "$dir"
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
EOF
if [ $subset = all ]; then echo "osdi $guard" >> .spiceinit; fi
: > decks_cpu.txt

# ==========================================================================================
# Deck runs
# ==========================================================================================
# Each run is a short deck in the run folder: its title, the corner, the run's own
# parameters and one deck of bench/.
# ngspice returns 0 after some aborts, so a deck counts only with its end marker and with
# no error line in its log. A deck that pauses its transient with stop names the number of
# pauses, and each must be one of its own stop conditions.
run_deck() {
  local name=$1 deck=$2 pauses=$3 title=$4
  shift 4
  {
    echo "$title"
    echo ".include $header"
    echo ".param fast_process=$fast_process"
    echo ".include $netlist"
    for line in "$@"; do echo "$line"; done
    echo ".include $root/bench/$deck.sp"
    echo ".end"
  } > "$name.sp"
  local TIMEFORMAT="deck $name cpu %U s"
  { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2>> decks_cpu.txt ||
    fail "ngspice failed on $name (see $dir/$name.log)"
  grep -q "^deck_done" "$name.log" || fail "$name did not finish (see $dir/$name.log)"
  if grep -qiE "^(error|.*fatal)|timestep too small|short_run" "$name.log"; then
    fail "$name reported an error (see $dir/$name.log)"
  fi
  if [ "$(grep -ci "simulation interrupted" "$name.log")" != "$pauses" ] ||
     [ "$(grep -c "condition met: stop" "$name.log")" != "$pauses" ]; then
    fail "$name was interrupted other than by its $pauses pauses (see $dir/$name.log)"
  fi
}

# ==========================================================================================
# Ring segments
# ==========================================================================================
# Complement PWL from "time level" pairs on stdin, 20 ps edges, into an INVx1 of the kit
logic_cell() {
  local name=$1
  awk -v n="$name" -v vdd="$vdd" '
    { t[NR] = $1; v[NR] = (1 - $2) * vdd }
    END {
      line = "Vn" n " n" n " 0 PWL(0 " v[1]
      for (i = 2; i <= NR; i++) line = line " " t[i] " " v[i-1] " " t[i] + 20e-12 " " v[i]
      print line ")"
      print "Xc" n " 0 vdd n" n " " n " INVx1_ASAP7_75t_R"
      print "C" n " " n " 0 1f"
    }'
}

# Segments on stdin as "band cal vctrl settle window periods" become the sources and the
# table of char_ring.sp, in NAME.segments. The figures print under label, counted on clk
# or, with "ring" as the last argument, on the ring's own output.
ring_segments() {
  local name=$1 label=$2 vcal=$3 rvcal=$4 node=$5
  local segs
  segs=$(cat)
  {
    echo "* $name: ring segments written by bench/characterise.sh"
    echo "Vvcal vcal_s 0 $vcal"
    echo "Rvcal vcal_s vcal $rvcal"
    echo "$segs" | awk '{ print t + 0, $1 % 2; t += $4 + $5 }' | logic_cell band0
    echo "$segs" | awk '{ print t + 0, int($1 / 2) % 2; t += $4 + $5 }' | logic_cell band1
    echo "$segs" | awk '{ print t + 0, int($1 / 4) % 2; t += $4 + $5 }' | logic_cell band2
    echo "$segs" | awk '{ print t + 0, int($1 / 8) % 2; t += $4 + $5 }' | logic_cell band3
    echo "$segs" | awk '{ print t + 0, $2; t += $4 + $5 }' | logic_cell cal
    echo "$segs" | awk '
      { t[NR] = s; v[NR] = $3; s += $4 + $5 }
      END {
        line = "Vvc vc_s 0 PWL(0 " v[1]
        for (i = 2; i <= NR; i++) line = line " " t[i] " " v[i-1] " " t[i] + 20e-12 " " v[i]
        print line ")"
      }'
    echo ".control"
    echo "set label = $label"
    echo "let ring_edges = $([ "$node" = ring ] && echo 1 || echo 0)"
    echo "$segs" | awk '
      { b = b " " $1; c = c " " $2; p = p " " $6
        ts = ts " " s + $4; te = te " " s + $4 + $5; s += $4 + $5 }
      END {
        print "compose seg_band values" b
        print "compose seg_cal values" c
        print "compose seg_periods values" p
        print "compose seg_start values" ts
        print "compose seg_end values" te
        printf "let tstop = %.6g\n", s
      }'
    echo ".endc"
  } > "$name.segments"
}

# Both ring runs read ring_segments.inc, so they run one after the other.
run_ring() {
  local name=$1
  cp "$name.segments" ring_segments.inc
  run_deck "$name" char_ring 0 "ring segments for the loop model"
}

# Curve of one band, 5 points from 0.20 to 0.50 V, each timing two periods of the ring's
# output in a window long enough for 3.5 periods at 85 % of the band's mid frequency from
# the search table. Points 75 mV apart keep the fit smooth on a curve this close to a line.
# A point waits 0.5 ns for the voltage-to-current loop, which settles within 0.6 ns, and its
# count then runs to about 1 ns after the step. The first point waits 1.5 ns for the ring to
# start, or 0.7 ns after another band, as a band change leaves the ring 0.2 % off after
# 0.45 ns.
curve_segments() {
  local b=$1 first=${2:-1.5e-9}
  local f
  f=$(awk -v b=$b '$1 == "meas:" && $2 == "ring" && $3 == b { print $5 }' ring_search.log)
  for v in 0.20 0.275 0.35 0.425 0.50; do
    awk -v b=$b -v v=$v -v f=$f 'BEGIN { printf "%d 0 %s 0.5e-9 %.4g 2\n", b, v, 3.5 / (0.85 * f) }'
  done | awk -v first=$first 'NR == 1 { $4 = first } { print }'
}

# Search table, bands in ascending order, then the curves of the band nearest the spread's
# centre and its two neighbours
rings() {
  local vcal_mid rvcal
  vcal_mid=$(awk '$1 == "meas:" && $2 == "vcal" && $3 == 1 { print $4 }' bias.log)
  rvcal=$(awk '$1 == "meas:" && $2 == "vcal_res" { print $3 }' bias.log)
  [ -n "$vcal_mid" ] && [ -n "$rvcal" ] || fail "bias deck gave no vcal"

  # the kit's inverter, written as bench/loop_run.py writes it for the loop's logic
  python3 -c 'import sys, pathlib; sys.path.insert(0, sys.argv[1]); import loop_run
loop_run.std_cells(pathlib.Path("."))' "$root/bench" || fail "could not write stdcells.sp"

  # Each band counts one period from its second rising edge, enough for the search, whose
  # 16-cycle counts resolve 0.75 %, and for the bands outside the curves. Each window holds
  # 3.3 periods at 2.3 GHz in band 0, 5 % more in each band above, 3.9 periods at ss and
  # 125 C. The bank settles within a period of a band change and the ring starts within 1.5 ns.
  for b in $(seq 0 15); do
    awk -v b=$b -v v="$vcal_mid" 'BEGIN {
      printf "%d 1 %s %s %.4g 1\n", b, v, b == 0 ? "1.5e-9" : "0.25e-9", 3.3 / (2.3e9 * 1.05 ^ b)
    }'
  done | ring_segments ring_search ring "$vcal_mid" "$rvcal" clk
  run_ring ring_search

  local centre lo hi
  centre=$(awk '$1 == "meas:" && $2 == "ring" { d = $5 / 4.9875e9; d = d > 1 ? d : 1 / d; if (best == "" || d < best) { best = d; b = $3 } } END { print b }' ring_search.log)
  [ -n "$centre" ] || fail "ring search deck gave no bands"
  lo=$((centre > 0 ? centre - 1 : centre))
  hi=$((centre < 15 ? centre + 1 : centre))
  # One deck for the three curves saves an operating point and a start of the ring. The loop
  # runs fit the centre band alone, so the ring subset runs only its curve.
  if [ $subset = ring ]; then
    curve_segments $centre
  else
    { curve_segments $lo; [ $hi != $centre ] && curve_segments $hi 0.7e-9
      [ $centre != $lo ] && curve_segments $centre 0.7e-9; true; }
  fi | ring_segments ring_curve curve "$vcal_mid" "$rvcal" ring
  run_ring ring_curve
}

# ==========================================================================================
# Runs
# ==========================================================================================
# The run is one function, read whole before it starts, and its call and the exit share one
# line, so that an edit of this file cannot reach a run in progress. Two ngspice processes
# at a time, and the ring decks need the bias block's vcal.
main() {
  local bias_title="bias taps, pump currents and filter values for the loop model"
  local recovery_title="pump recovery after its enable for the loop model"
  local logs
  if [ $subset = ring ]; then
    run_deck bias char_bias 0 "$bias_title"
    rings
    logs="bias ring_search ring_curve"
  else
    run_deck bias char_bias 0 "$bias_title" &
    local p1=$!
    { run_deck pump char_pump 0 "detector and pump for the loop model" &&
      run_deck pchg char_pchg 0 "precharge of the filter for the loop model" &&
      run_deck presc char_presc 2 "prescaler release and latency for the loop model" &&
      run_deck limit_up char_limit_up 0 "pump output limits for the loop model" &&
      run_deck limit_down char_limit_down 0 "pump output limits for the loop model" &&
      run_deck recovery7 char_recovery 0 "$recovery_title" ".param trim=7" &&
      run_deck recovery0 char_recovery 0 "$recovery_title" ".param trim=0"; } &
    local p2=$!
    wait $p1 || fail "bias deck failed"
    rings &
    local p3=$!
    wait $p2 || fail "pump, precharge, prescaler, pump limit or recovery deck failed"
    wait $p3 || fail "ring deck failed"
    logs="bias pump pchg presc limit_up limit_down recovery0 recovery7 ring_search ring_curve"
  fi

  for name in $logs; do cat $name.log; done | sed -n 's/^meas: //p' > measured.txt
  [ $subset = all ] || return 0

  # block parameters
  local blocks
  blocks=$(git -C "$root" log -1 --format=%h -- analog 2> /dev/null || true)
  if [ -n "$(git -C "$root" status --porcelain -- analog 2> /dev/null)" ]; then
    blocks="$blocks with local changes"
  fi
  "$builder" measured.txt --source "$corner ${temp}C, analog/ at ${blocks:-an unknown version}" \
    --fref 300e6 --vdd "$vdd" > params.txt || fail "could not build the block parameters"
}

main; exit
