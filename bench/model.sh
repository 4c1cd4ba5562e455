#!/bin/bash
# ------------------------------------------------------------------------------------------
# model.sh : block simulations for the loop model, then the model
# ------------------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:-unknown}
temp=${SIGNOFF_TEMP:-unknown}
bench=${MODEL_BENCH_BIN:-$root/build/model/model_bench}
builder=${MODEL_PARAMS_BIN:-$root/build/model/model_params}

fail() {
  echo "model.sh: $*" >&2
  exit 1
}

if [ ! -x "$bench" ] || [ ! -x "$builder" ]; then
  make -s -C "$root" model-lib > /dev/null || fail "could not build the model (make model-lib)"
fi
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

cd "$dir"
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
EOF

# ==========================================================================================
# Deck helpers
# ==========================================================================================
# Every logic output reaches its block through 2 kohm and 2 fF, a standard cell's output.
logic_pin() {
  local name=$1 level=$2
  echo "V$name ${name}_s 0 $level"
  echo "R$name ${name}_s $name 2k"
  echo "C$name $name 0 2f"
}

# PWL through 2 kohm, from "time level" pairs on stdin, 20 ps edges
logic_pwl() {
  local name=$1
  awk -v n="$name" -v vdd="$vdd" '
    { t[NR] = $1; v[NR] = $2 * vdd }
    END {
      line = "V" n " " n "_s 0 PWL(0 " v[1]
      for (i = 2; i <= NR; i++) line = line " " t[i] " " v[i-1] " " t[i] + 20e-12 " " v[i]
      print line ")"
      print "R" n " " n "_s " n " 2k"
      print "C" n " " n " 0 2f"
    }'
}

# The bias block's operating point fails plain Newton and needs gmin stepping. Going there
# at once, gmin falling by 2 a step, takes about half the iterations and gave the same
# printed taps at every corner and temperature. The ring decks, with "ring" as the second
# argument, keep the default path, whose gmin stepping fails over to source stepping.
# Another path to the same operating point starts the ring at another phase, which moved
# the one-period band counts by up to 0.3 % and relock_us by up to 21 %.
deck_head() {
  echo "$1"
  echo ".include $header"
  echo ".include $netlist"
  echo ".options method=trap rshunt=1e10"
  [ "${2:-}" = ring ] || echo ".options noopiter gminfactor=2"
  echo "Vdd vdd 0 {vdd}"
}

# ngspice returns 0 after some aborts, so a deck counts only with its end marker and with
# no error line in its log. A deck that pauses its transient with stop names the number of
# pauses, and each must be one of its own stop conditions.
run_deck() {
  local name=$1 pauses=${2:-0}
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
# Bias taps and filter
# ==========================================================================================
# DC runs of the bias block feeding the idle pump, with the filter precharging to vpre. A
# source decodes into the vsel pins, each through its 2 kohm. vpre is run at code 0, at each
# single bit, and at 3 and 96 to check that the bits add, each from a fresh operating point
# near the tap's nominal voltage. The bias block's operating point does not converge at some
# codes with many bits set (87 at tt and 25 C, 127 at tt and 125 C), nor in a sweep.
# Every csel code gives vcal, which loads only gates, and 1 uA drawn from vcal gives the
# tap's resistance. Code 64 runs last with the mid tap selected, so its operating point
# gives vcal at that tap as well. A small-signal run of the filter alone gives R, C1 and C2
# with its switches' loads.
code_pin() {
  local name=$1 source=$2 bit=$3
  echo "B$name ${name}_s 0 V = {vdd} * (floor(v($source)/$((1 << bit)) + 0.001) - 2*floor(v($source)/$((2 << bit)) + 0.001))"
  echo "R$name ${name}_s $name 2k"
  echo "C$name $name 0 2f"
}

bias_deck() {
  {
    deck_head "bias taps, pump currents and filter values for the loop model"
    echo ".csparam vddc={vdd}"
    echo ".param code=64"
    echo "Vcode vcode 0 {code}"
    echo ".nodeset v(vpre)={vdd*(2 + 3*code/127)/7}"
    logic_pin en_bias "{vdd}"
    for b in 6 5 4 3 2 1 0; do code_pin vsel$b vcode $b; done
    logic_pin trim2 "{vdd}"
    logic_pin trim1 0
    logic_pin trim0 0
    logic_pin csel1 0
    logic_pin csel0 "{vdd}"
    logic_pin pchg "{vdd}"
    logic_pin en_cp "{vdd}"
    logic_pin up 0
    logic_pin upb "{vdd}"
    logic_pin dn 0
    logic_pin dnb "{vdd}"
    echo "Itest vcal 0 0"
    echo "Xbias en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias"
    echo "Xcp up upb dn dnb trim2 trim1 trim0 ibias vctrl en_cp vdd 0 cp"
    echo "Xlpf vctrl vpre pchg vdd 0 lpf"
    echo "Cvcal vcal 0 2f"
    echo "* filter alone for its small-signal values"
    logic_pin apchg 0
    echo "Iac 0 avctrl dc 0 ac 1"
    echo "Rac avctrl 0 1e12"
    echo "Vapre avpre 0 0.35"
    echo "Xalpf avctrl avpre apchg vdd 0 lpf"
    echo ".control"
    echo "let keep = vector(8)"
    echo "compose codes values 0 1 2 4 8 16 32 3 96 64"
    echo "let k = 0"
    echo "while k < length(codes)"
    echo "  let c = codes[k]"
    echo "  alterparam code = \$&c"
    echo "  reset"
    echo "  op"
    echo "  let vp = v(vpre)"
    echo "  let keep[1] = v(vcal)"
    echo "  echo \"meas: vpre_code \$&c \$&vp\""
    echo "  destroy all"
    echo "  let k = k + 1"
    echo "end"
    echo "let vc = keep[1]"
    echo "echo \"meas: vcal 1 \$&vc\""
    echo "compose taps values 0 2"
    echo "let j = 0"
    echo "while j < 2"
    echo "  let k = taps[j]"
    echo "  let c1 = floor(k/2)"
    echo "  let c0 = k - 2*c1"
    echo "  let l1 = c1*vddc"
    echo "  let l0 = c0*vddc"
    echo "  alter vcsel1 dc = \$&l1"
    echo "  alter vcsel0 dc = \$&l0"
    echo "  op"
    echo "  let vc = v(vcal)"
    echo "  echo \"meas: vcal \$&k \$&vc\""
    echo "  let keep[k] = vc"
    echo "  destroy all"
    echo "  let j = j + 1"
    echo "end"
    echo "alter vcsel1 dc = 0"
    echo "alter vcsel0 dc = \$&vddc"
    echo "alter itest dc = 1e-6"
    echo "op"
    echo "let rv = (keep[1] - v(vcal))/1e-6"
    echo "echo \"meas: vcal_res \$&rv\""
    echo "destroy all"
    echo "ac lin 1 1e3 1e3"
    echo "let keep[3] = real(v(avctrl))"
    echo "let keep[4] = imag(v(avctrl))"
    echo "destroy all"
    echo "ac lin 1 1e10 1e10"
    echo "let yr = real(1/v(avctrl))"
    echo "let yi = imag(1/v(avctrl))"
    echo "let rf = 1/yr"
    echo "let cf2 = yi/(2*pi*1e10)"
    echo "let ctot = -1/(2*pi*1e3*keep[4])"
    echo "echo \"meas: filter \$&rf \$&ctot \$&cf2\""
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > bias.sp
}

# ==========================================================================================
# Detector and pump
# ==========================================================================================
# The detector drives the pump, fed by the bias block, into the filter, whose precharge at
# code 64 holds vctrl. Vam reads the pump's output charge in each 0.8 ns cycle. The detector
# is held off until 0.5 ns, because its operating point has up and dn both high. Each trim
# code gets four cycles from 1 ns + 3.2 ns * code: one to settle with ref and div together,
# then ref 300 ps ahead, div 300 ps ahead, and both together. The solver needs a step of
# 5 ps or less at the bias block's enable. The charge and the widths of
# up and dn in the last three give the code's up and down currents and a fixed charge.
pump_deck() {
  local edges
  edges=$(awk 'BEGIN {
    for (c = 0; c < 8; c++)
      for (j = 1; j < 5; j++) {
        t = 1e-9 + (4 * c + j - 1) * 0.8e-9
        r = (j == 3) ? 0.3e-9 : 0
        d = (j == 2) ? 0.3e-9 : 0
        printf "%d %d %.6g %.6g %.6g\n", c, j, t, t + 0.1e-9 + r, t + 0.1e-9 + d
      }
  }')
  {
    deck_head "detector and pump for the loop model"
    echo ".csparam vh={vdd/2}"
    logic_pin en_bias "{vdd}"
    for b in 6 5 4 3 2 1 0; do
      [ $b = 6 ] && logic_pin vsel$b "{vdd}" || logic_pin vsel$b 0
    done
    logic_pin csel1 0
    logic_pin csel0 "{vdd}"
    logic_pin pchg "{vdd}"
    logic_pin en_cp "{vdd}"
    printf "0 0\n0.5e-9 1\n" | logic_pwl en_pfd
    { echo "0 0"; echo "$edges" | awk '{ print $4, 1; print $3 + 0.55e-9, 0 }'; } | logic_pwl ref
    { echo "0 0"; echo "$edges" | awk '{ print $5, 1; print $3 + 0.55e-9, 0 }'; } | logic_pwl div
    for bit in 2 1 0; do
      { echo "0 0"; echo "$edges" | awk -v b=$bit '$2 == 1 && $1 > 0 { print $3, int($1 / 2 ^ b) % 2 }'; } |
        logic_pwl trim$bit
    done
    echo "Xbias en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias"
    echo "Xpfd ref div up upb dn dnb en_pfd vdd 0 pfd"
    echo "Xcp up upb dn dnb trim2 trim1 trim0 ibias cpo en_cp vdd 0 cp"
    echo "Vam cpo vctrl 0"
    echo "Xlpf vctrl vpre pchg vdd 0 lpf"
    echo "Cvcal vcal 0 2f"
    echo ".control"
    echo "tran 1p 26.7e-9 0 5p"
    echo "if time[length(time)-1] lt 26.69e-9"
    echo "  echo short_run"
    echo "end"
    echo "$edges" | awk '$2 >= 2 {
      t = $3
      print "let q = 0"
      print "let wu = -1"
      print "let wd = -1"
      printf "meas tran q integ i(vam) from=%.6g to=%.6g\n", t, t + 0.8e-9
      printf "meas tran wu trig v(up) val=vh rise=1 td=%.6g targ v(up) val=vh fall=1 td=%.6g\n", t, t
      printf "meas tran wd trig v(dn) val=vh rise=1 td=%.6g targ v(dn) val=vh fall=1 td=%.6g\n", t, t
      printf "if wu le 0 or wd le 0 or wu gt 0.8e-9 or wd gt 0.8e-9\n  echo short_run pulse widths\nend\n"
      printf "echo \"meas: pulse %d %d $&q $&wu $&wd\"\n", $1, $2
    }'
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > pump.sp
}

# Output limits of the pump at trim code 7, whose largest current needs the most headroom.
# The detector drives the pump, fed by the bias block, into the filter, whose vctrl a source
# holds at a series of levels. Each measured level ends with three 0.8 ns cycles, ref 300 ps
# ahead, div 300 ps ahead and both together, which give the up and down currents at that
# vctrl as in the pump deck; the cycles before them have ref and div together. Each of the two
# decks starts at 0.35 V, its operating point's level, for the mid-window currents, then
# steps 25 mV at a time, the up deck to the supply and the down deck to 0 V. After a step
# the replica amplifier takes about 15 ns to settle at mid-window, but near the up source's
# limit it is saturated and settles within two cycles. A step from the supply straight to
# 0.15 V upset the down currents by 10 %, hence the two decks.
limit_segments() {
  awk -v vdd="$vdd" -v side=$1 'BEGIN {
    print "0.350 1 1"
    if (side == "up") {
      print "0.450 3 0"
      for (k = 5; k >= 0; k--) printf "%.4f 2 1\n", vdd - 0.025 * k
    } else {
      print "0.250 3 0"
      print "0.150 3 1"
      for (v = 0.125; v > -0.001; v -= 0.025) printf "%.4f 1 1\n", v
    }
  }'
}

limit_deck() {
  local side=$1 edges
  edges=$(limit_segments $side | awk '{
    n = $2 + 3 * $3
    for (j = 1; j <= n; j++) {
      t = 1e-9 + c * 0.8e-9
      c++
      k = j - $2
      r = ($3 && k == 2) ? 0.3e-9 : 0
      d = ($3 && k == 1) ? 0.3e-9 : 0
      printf "%s %d %.6g %.6g %.6g %d\n", $1, $3 ? k + 1 : 0, t, t + 0.1e-9 + r, t + 0.1e-9 + d, j == 1
    }
  }')
  {
    deck_head "pump output limits for the loop model"
    echo ".csparam vh={vdd/2}"
    logic_pin en_bias "{vdd}"
    for b in 6 5 4 3 2 1 0; do
      [ $b = 6 ] && logic_pin vsel$b "{vdd}" || logic_pin vsel$b 0
    done
    logic_pin csel1 0
    logic_pin csel0 "{vdd}"
    logic_pin pchg 0
    logic_pin en_cp "{vdd}"
    for bit in 2 1 0; do logic_pin trim$bit "{vdd}"; done
    printf "0 0\n0.5e-9 1\n" | logic_pwl en_pfd
    { echo "0 0"; echo "$edges" | awk '{ print $4, 1; print $3 + 0.55e-9, 0 }'; } | logic_pwl ref
    { echo "0 0"; echo "$edges" | awk '{ print $5, 1; print $3 + 0.55e-9, 0 }'; } | logic_pwl div
    echo "$edges" | awk '
      $6 == 1 { n++; t[n] = $3; v[n] = $1 }
      END {
        line = "Vfc vctrl 0 PWL(0 " v[1]
        for (i = 2; i <= n; i++) line = line " " t[i] " " v[i-1] " " t[i] + 20e-12 " " v[i]
        print line ")"
      }'
    echo "Xbias en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias"
    echo "Xpfd ref div up upb dn dnb en_pfd vdd 0 pfd"
    echo "Xcp up upb dn dnb trim2 trim1 trim0 ibias cpo en_cp vdd 0 cp"
    echo "Vam cpo vctrl 0"
    echo "Xlpf vctrl vpre pchg vdd 0 lpf"
    echo "Cvcal vcal 0 2f"
    local tstop
    tstop=$(echo "$edges" | awk 'END { printf "%.6g", $3 + 0.8e-9 }')
    echo ".control"
    echo "tran 1p $tstop 0 5p"
    echo "if time[length(time)-1] lt $tstop*0.9999"
    echo "  echo short_run"
    echo "end"
    echo "$edges" | awk -v side=$side '$2 >= 2 {
      t = $3
      print "let q = 0"
      print "let wu = -1"
      print "let wd = -1"
      printf "meas tran q integ i(vam) from=%.6g to=%.6g\n", t, t + 0.8e-9
      printf "meas tran wu trig v(up) val=vh rise=1 td=%.6g targ v(up) val=vh fall=1 td=%.6g\n", t, t
      printf "meas tran wd trig v(dn) val=vh rise=1 td=%.6g targ v(dn) val=vh fall=1 td=%.6g\n", t, t
      printf "if wu le 0 or wd le 0 or wu gt 0.8e-9 or wd gt 0.8e-9\n  echo short_run pulse widths\nend\n"
      printf "echo \"meas: limit_%s %s %d $&q $&wu $&wd\"\n", side, $1, $2
    }'
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > limit_$side.sp
}

# Recovery of the pump after its enable, as in the product's precharge: the bias block runs
# from the start and precharges the filter to tap 64, and en_cp rises at 1 ns. From then the
# detector drives the pump with pairs of 1.6 ns cycles, ref 300 ps ahead and then div 300 ps
# ahead, whose charges give the up and down currents of each pair against the time since
# the enable, with the fixed charge of the settled pump. Three cycles at the end, ref ahead,
# div ahead and both together, give the settled currents and fixed charge. The detector is
# on from 0.5 ns, with ref and div low until the first pair. Trim codes 0 and 7 run, as the
# recovery lasts about twice as long at the smallest current (22 and 45 ns to 95 % at
# ss/125 C, the slowest point, where code 0 is within 0.3 % at the last of its 20 pairs). Both
# codes run 20 pairs, so that a pump whose top code recovers as slowly as its bottom one is
# still measured to the end rather than stopping the characterisation. Steps of up to 10 ps gave the currents of 5 ps steps within 1 % at ss/125 C but
# stopped on a time step too small at tt/25 C, as 20 ps did at ss/125 C.
recovery_deck() {
  local trim=$1 pairs=$2 cycle=1.6e-9 edges
  edges=$(awk -v n=$pairs -v p=$cycle 'BEGIN {
    for (c = 0; c < 2 * n + 3; c++) {
      t = 1e-9 + c * p
      k = c < 2 * n ? c % 2 : c - 2 * n
      r = (k == 1) ? 0.3e-9 : 0
      d = (k == 0) ? 0.3e-9 : 0
      printf "%s %d %.6g %.6g %.6g\n", c < 2 * n ? "pair" : "settled", k + 2, t, t + 0.1e-9 + r, t + 0.1e-9 + d
    }
  }')
  {
    deck_head "pump recovery after its enable for the loop model"
    echo ".csparam vh={vdd/2}"
    logic_pin en_bias "{vdd}"
    for b in 6 5 4 3 2 1 0; do
      [ $b = 6 ] && logic_pin vsel$b "{vdd}" || logic_pin vsel$b 0
    done
    logic_pin csel1 0
    logic_pin csel0 "{vdd}"
    logic_pin pchg "{vdd}"
    for bit in 2 1 0; do
      [ $(( (trim >> bit) & 1 )) = 1 ] && logic_pin trim$bit "{vdd}" || logic_pin trim$bit 0
    done
    printf "0 0\n1e-9 1\n" | logic_pwl en_cp
    printf "0 0\n0.5e-9 1\n" | logic_pwl en_pfd
    { echo "0 0"; echo "$edges" | awk '{ print $4, 1; print $3 + 0.55e-9, 0 }'; } | logic_pwl ref
    { echo "0 0"; echo "$edges" | awk '{ print $5, 1; print $3 + 0.55e-9, 0 }'; } | logic_pwl div
    echo "Xbias en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias"
    echo "Xpfd ref div up upb dn dnb en_pfd vdd 0 pfd"
    echo "Xcp up upb dn dnb trim2 trim1 trim0 ibias cpo en_cp vdd 0 cp"
    echo "Vam cpo vctrl 0"
    echo "Xlpf vctrl vpre pchg vdd 0 lpf"
    echo "Cvcal vcal 0 2f"
    local tstop
    tstop=$(echo "$edges" | awk -v p=$cycle 'END { printf "%.6g", $3 + p }')
    echo ".control"
    echo "tran 1p $tstop 0 5p"
    echo "if time[length(time)-1] lt $tstop*0.9999"
    echo "  echo short_run"
    echo "end"
    echo "$edges" | awk -v code=$trim -v p=$cycle '{
      t = $3
      print "let q = 0"
      print "let wu = -1"
      print "let wd = -1"
      printf "meas tran q integ i(vam) from=%.6g to=%.6g\n", t, t + p
      printf "meas tran wu trig v(up) val=vh rise=1 td=%.6g targ v(up) val=vh fall=1 td=%.6g\n", t, t
      printf "meas tran wd trig v(dn) val=vh rise=1 td=%.6g targ v(dn) val=vh fall=1 td=%.6g\n", t, t
      printf "if wu le 0 or wd le 0 or wu gt 0.8e-9 or wd gt 0.8e-9\n  echo short_run pulse widths\nend\n"
      if ($1 == "pair")
        printf "echo \"meas: recovery_pair %d %.6g %d $&q $&wu $&wd\"\n", code, t - 1e-9, $2
      else
        printf "echo \"meas: recovery_settled %d %d $&q $&wu $&wd\"\n", code, $2
    }'
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > recovery$trim.sp
}

# The sequencer holds the filter at the mid tap until the last 22-cycle precharge, which so
# starts within about 0.1 V of its tap. Two filters start 0.1 V below tap 64 and precharge
# from 0.5 ns. vctrl sees only about 0.4 of C1's residual through R, so both nodes are read.
# The first filter, with the idle pump on vctrl, hangs on the bias block, whose tap sags and
# rings for about 80 ns as the switches draw on it. It gives both nodes' distance from the
# settled tap after 73.3 ns, the 22-cycle precharge, which must stay within half a tap LSB. The second hangs on a source set to the
# tap's operating point, as in the model, and its residuals every 5 ns give both switches.
# Its residuals are taken less each node's own offset at 200 ns. Steps of up to 200 ps give
# the time constant within 0.03 % of 50 ps steps at every corner.
pchg_deck() {
  {
    deck_head "precharge of the filter for the loop model"
    logic_pin en_bias "{vdd}"
    for b in 6 5 4 3 2 1 0; do
      [ $b = 6 ] && logic_pin vsel$b "{vdd}" || logic_pin vsel$b 0
    done
    logic_pin csel1 0
    logic_pin csel0 "{vdd}"
    printf "0 0\n0.5e-9 1\n" | logic_pwl pchg
    logic_pin en_cp 0
    logic_pin up 0
    logic_pin upb "{vdd}"
    logic_pin dn 0
    logic_pin dnb "{vdd}"
    logic_pin trim2 "{vdd}"
    logic_pin trim1 0
    logic_pin trim0 0
    echo "Xbias en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias"
    echo "Xcp up upb dn dnb trim2 trim1 trim0 ibias vctrl en_cp vdd 0 cp"
    echo "Xlpf vctrl vpre pchg vdd 0 lpf"
    echo "Cvcal vcal 0 2f"
    echo "Vtap tap 0 0"
    echo "Xlpft tvctrl tap pchg vdd 0 lpf"
    echo ".param vstart={vdd*(2 + 3*64/127)/7 - 0.1}"
    echo ".ic v(vctrl)={vstart} v(xlpf.c1t)={vstart} v(tvctrl)={vstart} v(xlpft.c1t)={vstart}"
    echo ".control"
    echo "op"
    echo "let vt = v(vpre)"
    echo "alter vtap dc = \$&vt"
    echo "destroy all"
    echo "tran 1p 200.5e-9 0 200p"
    echo "if time[length(time)-1] lt 200.49e-9"
    echo "  echo short_run"
    echo "end"
    echo "let e2 = v(tvctrl) - v(tap)"
    echo "let e1 = v(xlpft.c1t) - v(tap)"
    echo "meas tran o2 find e2 at=200.5e-9"
    echo "meas tran o1 find e1 at=200.5e-9"
    echo "meas tran v0 find v(tvctrl) at=0"
    echo "meas tran vt0 find v(tap) at=0"
    echo "let step = v0 - vt0"
    echo "echo \"meas: pchg_step \$&step\""
    for t in 5 10 15 20 25 30 35 40; do
      echo "meas tran r2_$t find e2 at=${t}.5e-9"
      echo "meas tran r1_$t find e1 at=${t}.5e-9"
      echo "let d2 = r2_$t - o2"
      echo "let d1 = r1_$t - o1"
      echo "echo \"meas: pchg_residual ${t}e-9 \$&d2 \$&d1\""
    done
    echo "meas tran vfin find v(vpre) at=200.5e-9"
    echo "meas tran n2 find v(vctrl) at=73.83e-9"
    echo "meas tran n1 find v(xlpf.c1t) at=73.83e-9"
    echo "let d2 = n2 - vfin"
    echo "let d1 = n1 - vfin"
    echo "echo \"meas: pchg_end 73.33e-9 \$&d2 \$&d1\""
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > pchg.sp
}

# ==========================================================================================
# Prescaler
# ==========================================================================================
# A 5 GHz source with the ring's output impedance and edges drives the buffer into the
# prescaler, the driver's input as its other load. One transient holds mc low up to the
# first div edge, which gives the release count and latency, then raises mc 1.5 ring cycles
# after that edge and lowers it 1.5 cycles after the second, which must give 17 and then
# 16. The source's period is exact, so three periods give the ring period to the solver's
# limit.
# The prescaler leaves reset on a fall of h, so the first div edge comes a whole h period
# later when the release misses one. The count and latency are taken from the clk rise that
# gives the fall of h releasing r, which makes them the same for either case. The loop model
# adds the wait for that fall from its own ring phase.
# The run pauses at the first step past the first div edge, takes the edge's time by the
# interpolation that meas uses, sets mc's waveform and resumes, which leaves every edge
# before mc rises as a run to that edge alone gives it. A meas during the pause spoils a
# later one in ngspice 45 (a third rising edge read as the second), so all wait for the end.
# ngspice logs a stale "Too many iterations without convergence" at the first pause.
presc_deck() {
  local vh
  vh=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
  {
    deck_head "prescaler release and latency for the loop model"
    echo ".param per=200p trel=1.0n"
    echo ".csparam vh={vdd/2}"
    echo ".csparam vddc={vdd}"
    echo ".csparam period={per}"
    echo "* the ring's output stage, the source's own load"
    echo "Cring in 0 5f"
    echo "Vclk src 0 PULSE(0 {vdd} 0 15p 15p {per/2-15p} {per})"
    echo "Rsrc src in 100"
    echo "Cin in 0 {cwire}"
    echo "Xbuf in clk en vdd 0 buf"
    logic_pin en "{vdd}"
    echo "Vrst rst_s 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)"
    echo "Rrst rst_s rst 2k"
    echo "Vmc mc_s 0 PWL(0 0 20n 0 20.02n {vdd} 21n {vdd} 21.02n 0)"
    echo "Rmc mc_s mc 2k"
    echo "Xpresc clk mc en rst div cnt vdd 0 presc"
    echo "Xdrv clk clk_out en vdd 0 drv"
    echo "Cout clk_out 0 20f"
    echo "Cdiv div 0 3f"
    echo "Ccnt cnt 0 2f"
    echo ".control"
    echo "stop when v(div) > $vh"
    echo "tran 1p 20n 0 3.27p"
    echo "let n = length(time)"
    echo "if n lt 2 or time[n-1] lt 1.0n or time[n-1] gt 2.0n"
    echo "  echo short_run no first div edge"
    echo "  quit"
    echo "end"
    echo "let ta = time[n-2]"
    echo "let tb = time[n-1]"
    echo "let va = v(div)[n-2]"
    echo "let vb = v(div)[n-1]"
    echo "if va ge vh or vb lt vh"
    echo "  echo short_run first div edge not bracketed"
    echo "end"
    echo "let tdiv = ta + (vh - va)*(tb - ta)/(vb - va)"
    echo "let m1 = tdiv + 1.5*period"
    echo "let m1e = m1 + 20p"
    echo "let m2 = tdiv + 18.5*period"
    echo "let m2e = m2 + 20p"
    echo "let tstop = tdiv + 33.6*period"
    echo "alter @vmc[pwl] = [ 0 0 \$&m1 0 \$&m1e \$&vddc \$&m2 \$&vddc \$&m2e 0 ]"
    echo "delete all"
    echo "stop when time > \$&tstop"
    echo "resume"
    echo "if time[length(time)-1] lt tstop"
    echo "  echo short_run"
    echo "end"
    echo "let p0 = -1"
    echo "let p3 = -1"
    echo "let d1 = -1"
    echo "let tr = -1"
    echo "let hf = -1"
    echo "let c0 = -1"
    echo "meas tran p0 when v(clk)=vh rise=1 td=1.0n"
    echo "meas tran p3 when v(clk)=vh rise=4 td=1.0n"
    echo "meas tran d1 when v(div)=vh rise=1 td=1.0n"
    echo "meas tran tr when v(xpresc.r)=vh fall=1 td=1.0n"
    echo "if p0 lt 0 or p3 lt 0 or d1 lt 0 or tr lt 0"
    echo "  echo short_run prescaler release"
    echo "  quit"
    echo "end"
    echo "let tper = (p3 - p0)/3"
    echo "* releasing fall of h, within a period before r's fall, and the clk rise before it"
    echo "let hs = tr - tper"
    echo "meas tran hf when v(xpresc.h)=vh fall=1 td=\$&hs"
    echo "let cs = hf - tper"
    echo "meas tran c0 when v(clk)=vh rise=1 td=\$&cs"
    echo "if hf lt 0 or hf gt tr or c0 lt 0 or c0 gt hf or d1 lt tr"
    echo "  echo short_run prescaler release not from a fall of h"
    echo "end"
    echo "echo \"meas: presc_run1 1.0e-9 \$&c0 \$&tper \$&d1\""
    echo "let e1 = -1"
    echo "let e2 = -1"
    echo "let e3 = -1"
    echo "meas tran e1 when v(div)=vh rise=1 td=1.0n"
    echo "meas tran e2 when v(div)=vh rise=2 td=1.0n"
    echo "meas tran e3 when v(div)=vh rise=3 td=1.0n"
    echo "if e1 lt 0 or e2 lt 0 or e3 lt 0"
    echo "  echo short_run prescaler modulus"
    echo "end"
    echo "echo \"meas: presc_run2 1.5 \$&e1 \$&e2 \$&e3\""
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > presc.sp
}

# ==========================================================================================
# Ring decks
# ==========================================================================================
# Segments on stdin as "band cal vctrl settle window periods", figures printed under the
# label. The ring drives its buffer and a load of the prescaler's and driver's inputs. vcal
# comes from a source at the bias block's measured mid tap through the tap's measured
# resistance, vctrl from a source through the filter's R. The count starts at the second
# rising edge of clk in the window, because ngspice can misplace a crossing that falls within
# a step of the window's start. With "ring" as the fifth argument it starts at the second
# crossing of the ring's own output instead, whose slower edges leave about a tenth of the
# timing error of clk at the same step, and a trig and targ measure keeps the seven digits
# of a measured time for the count's length.
ring_deck() {
  local name=$1 label=$2 vcal=$3 rvcal=$4 node=${5:-clk}
  local segs
  segs=$(cat)
  {
    deck_head "ring segments for the loop model" ring
    echo ".csparam vh={vdd/2}"
    logic_pin en "{vdd}"
    echo "Vvcal vcal_s 0 $vcal"
    echo "Rvcal vcal_s vcal $rvcal"
    echo "$segs" | awk '{ print t + 0, $1 % 2; t += $4 + $5 }' | logic_pwl band0
    echo "$segs" | awk '{ print t + 0, int($1 / 2) % 2; t += $4 + $5 }' | logic_pwl band1
    echo "$segs" | awk '{ print t + 0, int($1 / 4) % 2; t += $4 + $5 }' | logic_pwl band2
    echo "$segs" | awk '{ print t + 0, int($1 / 8) % 2; t += $4 + $5 }' | logic_pwl band3
    echo "$segs" | awk '{ print t + 0, $2; t += $4 + $5 }' | logic_pwl cal
    echo "$segs" | awk '
      { t[NR] = s; v[NR] = $3; s += $4 + $5 }
      END {
        line = "Vvc vc_s 0 PWL(0 " v[1]
        for (i = 2; i <= NR; i++) line = line " " t[i] " " v[i-1] " " t[i] + 20e-12 " " v[i]
        print line ")"
      }'
    echo "Rvc vc_s vctrl {1.9k*rspread}"
    echo "Xvco vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco"
    echo "Xbuf ring clk en vdd 0 buf"
    echo "* prescaler and driver inputs"
    echo "Cload clk 0 3f"
    echo ".control"
    local tstop
    tstop=$(echo "$segs" | awk '{ s += $4 + $5 } END { printf "%.6g", s }')
    echo "tran 1p $tstop 0 6p"
    echo "if time[length(time)-1] lt $tstop*0.9999"
    echo "  echo short_run"
    echo "end"
    echo "$segs" | awk -v label="$label" -v node="$node" '
      {
        ts = s + $4; te = s + $4 + $5; p = $6
        if (node == "ring") {
          print "let t2 = -1"
          print "let dt = -1"
          print "meas tran t2 when v(ring)=vh cross=" 2 + 2 * p " td=" ts
          print "meas tran dt trig v(ring) val=vh cross=2 td=" ts " targ v(ring) val=vh cross=" 2 + 2 * p " td=" ts
          print "if dt le 0 or t2 lt 0 or t2 gt " te
          print "  echo short_run band " $1
          print "end"
          print "let fq = " p "/dt"
        } else {
          print "let t1 = -1"
          print "let t2 = -1"
          print "meas tran t1 when v(clk)=vh rise=2 td=" ts
          print "meas tran t2 when v(clk)=vh rise=" 2 + p " td=" ts
          print "if t1 lt 0 or t2 gt " te " or t2 le t1"
          print "  echo short_run band " $1
          print "end"
          print "let fq = " p "/(t2 - t1)"
        }
        if ($2 == 1) print "meas tran vg avg v(vcal) from=" ts " to=" te
        else         print "meas tran vg avg v(vctrl) from=" ts " to=" te
        print "echo \"meas: " label " " $1 " $&vg $&fq\""
        s += $4 + $5
      }'
    echo "echo deck_done"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# ==========================================================================================
# Ring curves
# ==========================================================================================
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

# ==========================================================================================
# Runs
# ==========================================================================================
# The run is one function, read whole before it starts, and its call and the exit share one
# line, so that an edit of this file cannot reach a run in progress. Two ngspice processes
# at a time, and the ring decks need the bias block's vcal.
main() {
  bias_deck
  pump_deck
  pchg_deck
  presc_deck
  limit_deck up
  limit_deck down
  recovery_deck 0 20
  recovery_deck 7 20
  run_deck bias &
  local p1=$!
  { run_deck pump && run_deck pchg && run_deck presc 2 && run_deck limit_up &&
    run_deck limit_down && run_deck recovery7; } &
  local p2=$!
  wait $p1 || fail "bias deck failed"

  local vcal_mid rvcal
  vcal_mid=$(awk '$1 == "meas:" && $2 == "vcal" && $3 == 1 { print $4 }' bias.log)
  rvcal=$(awk '$1 == "meas:" && $2 == "vcal_res" { print $3 }' bias.log)
  [ -n "$vcal_mid" ] && [ -n "$rvcal" ] || fail "bias deck gave no vcal"

  # search table, bands in ascending order
  # Each band counts one period from its second rising edge, enough for the search, whose
  # 16-cycle counts resolve 0.75 %, and for the bands outside the curves. Each window holds
  # 3.3 periods at 2.3 GHz in band 0, 5 % more in each band above, 3.9 periods at ss and
  # 125 C. The bank settles within a period of a band change and the ring starts within 1.5 ns.
  for b in $(seq 0 15); do
    awk -v b=$b -v v="$vcal_mid" 'BEGIN {
      printf "%d 1 %s %s %.4g 1\n", b, v, b == 0 ? "1.5e-9" : "0.25e-9", 3.3 / (2.3e9 * 1.05 ^ b)
    }'
  done | ring_deck ring_search ring "$vcal_mid" "$rvcal"
  run_deck ring_search || fail "ring search deck failed"

  # curves of the band nearest the spread's centre and its two neighbours
  local centre lo hi
  centre=$(awk '$1 == "meas:" && $2 == "ring" { d = $5 / 4.9875e9; d = d > 1 ? d : 1 / d; if (best == "" || d < best) { best = d; b = $3 } } END { print b }' ring_search.log)
  [ -n "$centre" ] || fail "ring search deck gave no bands"
  lo=$((centre > 0 ? centre - 1 : centre))
  hi=$((centre < 15 ? centre + 1 : centre))
  # One deck for the three curves saves an operating point and a start of the ring.
  { curve_segments $lo; [ $hi != $centre ] && curve_segments $hi 0.7e-9
    [ $centre != $lo ] && curve_segments $centre 0.7e-9; true; } |
    ring_deck ring_curve curve "$vcal_mid" "$rvcal" ring
  { run_deck ring_curve && run_deck recovery0; } &
  local p5=$!
  wait $p2 || fail "pump, precharge, prescaler, pump limit or recovery deck failed"
  wait $p5 || fail "ring curve or pump recovery deck failed"

  # block parameters and the model
  local blocks
  cat bias.log pump.log pchg.log presc.log limit_up.log limit_down.log recovery0.log \
    recovery7.log ring_search.log ring_curve.log |
    sed -n 's/^meas: //p' > measured.txt
  blocks=$(git -C "$root" log -1 --format=%h -- analog 2> /dev/null || true)
  if [ -n "$(git -C "$root" status --porcelain -- analog 2> /dev/null)" ]; then
    blocks="$blocks with local changes"
  fi
  "$builder" measured.txt --source "$corner ${temp}C, analog/ at ${blocks:-an unknown version}" \
    --fref 300e6 --vdd "$vdd" > params.txt || fail "could not build the block parameters"
  "$bench" params.txt
}

main; exit
