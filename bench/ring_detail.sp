ring_detail : curve, pushing and enable ripple of vco loaded by buf, presc and drv
* ------------------------------------------------------------------------------------------
* ring_detail.sp : band curves, gain, linearity and enable ripple of the ring
* ------------------------------------------------------------------------------------------

.include $ROOT/bench/ring_dut.inc

.include $ROOT/bench/ring_sweep.inc

.include $ROOT/bench/ring_bands.inc

.control
* ------------------------------------------------------------------------------------------
* Curve of the band nearest 5 GHz, pushing, power and enable ripple
* ------------------------------------------------------------------------------------------
* Seven points 50 mV apart, then vctrl back at 0.35 V for supply steps of +-10 mV, at a 3 ps
* step, since 4 ps can stop trap at ff and -40 C with the time step too small. Each point
* waits 0.6 ns for the voltage-to-current loop and times two periods. A second run at 0.35 V
* with a 1 ps step times whole periods over 1.5 ns before, during and after a 1.9 ns, 20 mV
* dip of en through 2 kohm, since a 1.5 ps step leaves about 9 ppm of timing noise in the
* ripple at ss and -40 C, and a 2 ps step about 6 ppm at tt. The ring starts 0.1 % slow and
* drifts by tens of ppm for some nanoseconds, so the first point waits 2 ns and the first
* enable window opens at 5 ns. The powers are averaged over whole periods of the first
* enable window.
* Every period is timed at the ring's own output, whose slower edges leave about a tenth of
* the timing noise of clk at the same step, and from a trig and targ measure, since a
* measured time keeps seven digits.
let nv    = 7
let fcur  = vector(7)
let fpush = vector(2)
let fen   = vector(3)
let ivco  = 1
let ibuf  = 1
let bit0 = bnear - 2*floor(bnear/2)
let bit1 = floor(bnear/2) - 2*floor(bnear/4)
let bit2 = floor(bnear/4) - 2*floor(bnear/8)
let bit3 = floor(bnear/8)
let fg   = flo[bnear]
let winv = 3.2/fg
let twv  = 0.6e-9 + winv
let t0v  = 2e-9 + 3/fg + winv
let tpv  = t0v + 7*twv
let tstop = tpv + 2*twv + 0.1e-9
alterparam b0  = $&bit0
alterparam b1  = $&bit1
alterparam b2  = $&bit2
alterparam b3  = $&bit3
alterparam va  = 0.2
alterparam dv  = 0.05
alterparam t0  = $&t0v
alterparam tw  = $&twv
alterparam tp  = $&tpv
alterparam tps = $&twv
rusage time
reset
tran 3p $&tstop 0 3p
let vm = v(vddb)[0]/2
let k = 0
while k < nv
  let tstart = t0v - winv
  let tend = t0v
  if k > 0
    let tstart = t0v + (k - 1)*twv + 0.6e-9
    let tend = t0v + k*twv
  end
  let t2 = -1
  let dt = -1
  meas tran t2 when v(ring)=vm rise=3 td=$&tstart
  meas tran dt trig v(ring) val=$&vm rise=1 td=$&tstart targ v(ring) val=$&vm rise=3 td=$&tstart
  if dt > 0 and t2 > 0 and t2 < tend
    let fcur[k] = 2/dt
  else
    let bad = bad + 1
  end
  let vcv = 0.2 + 0.05*k
  let fgk = fcur[k]/1e9
  echo "ftable $&bnear $&vcv $&fgk"
  let k = k + 1
end

* supply steps, vctrl at 0.35 V
let k = 0
while k < 2
  let tstart = tpv + 0.6e-9 + k*twv
  let tend = tpv + (k + 1)*twv
  let t2 = -1
  let dt = -1
  meas tran t2 when v(ring)=vm rise=3 td=$&tstart
  meas tran dt trig v(ring) val=$&vm rise=1 td=$&tstart targ v(ring) val=$&vm rise=3 td=$&tstart
  if dt > 0 and t2 > 0 and t2 < tend
    let fpush[k] = 2/dt
  else
    let bad = bad + 1
  end
  let k = k + 1
end
destroy all

* enable ripple and power
let nper = floor(1.25e-9*fcur[3])
let trv  = 6.6e-9
let tstop = trv + 3.8e-9
alterparam va  = 0.35
alterparam dv  = 0
alterparam tp  = 1
alterparam tr  = $&trv
alterparam twr = 1.9e-9
rusage time
reset
tran 1p $&tstop 0 1p
let vm = v(vddb)[0]/2
let tp0 = -1
let tp1 = -1
let k = 0
while k < 3
  let tstart = trv - 1.6e-9 + k*1.9e-9
  let tend = tstart + 1.55e-9
  let t1 = -1
  let t2 = -1
  let dt = -1
  let n2 = nper + 1
  meas tran t1 when v(ring)=vm rise=1 td=$&tstart
  meas tran t2 when v(ring)=vm rise=$&n2 td=$&tstart
  meas tran dt trig v(ring) val=$&vm rise=1 td=$&tstart targ v(ring) val=$&vm rise=$&n2 td=$&tstart
  if t1 > 0 and t2 > t1 and t2 < tend and dt > 0
    let fen[k] = nper/dt
    if k = 0
      let tp0 = t1
      let tp1 = t2
    end
  else
    let bad = bad + 1
  end
  let k = k + 1
end
if tp0 > 0
  meas tran ivco avg i(Vdd) from=$&tp0 to=$&tp1
  meas tran ibuf avg i(Vddb) from=$&tp0 to=$&tp1
end
let vddv = v(vddb)[0]

.endc

.include $ROOT/bench/ring_curve.inc

.control
* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
if ivco >= 0 or ibuf >= 0
  let bad = bad + 1
end
if bad = 0
  let fmin_ghz          = fmin/1e9
  let fmax_ghz          = fmax/1e9
  let overlap_min       = ovmin
  let coverage_ratio    = cover
  let band_step_min_pct = stmin
  let band_step_max_pct = stmax
  let band_near_5ghz    = bnear
  let chord_ghz_per_v   = chord/1e9
  let chord_min_ghz_per_v = chmin/1e9
  let slope_ratio_min   = srmin
  let slope_ratio_max   = srmax
  let bow_mv            = bow
  let pushing_ghz_per_v = (fpush[0] - fpush[1])/(2*0.01)/1e9
  let en_ripple_ppm     = abs(fen[1] - (fen[0] + fen[2])/2)/fen[0]*1e6
  let en_drift_ppm      = abs(fen[2] - fen[0])/fen[0]*1e6
  let vco_power_mw      = -ivco*vddv*1e3
  let buf_power_mw      = -ibuf*vddv*1e3
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_min = $&overlap_min"
  echo "coverage_ratio = $&coverage_ratio"
  echo "band_step_min_pct = $&band_step_min_pct"
  echo "band_step_max_pct = $&band_step_max_pct"
  echo "band_near_5ghz = $&band_near_5ghz"
  echo "chord_ghz_per_v = $&chord_ghz_per_v"
  echo "chord_min_ghz_per_v = $&chord_min_ghz_per_v"
  echo "slope_ratio_min = $&slope_ratio_min"
  echo "slope_ratio_max = $&slope_ratio_max"
  echo "bow_mv = $&bow_mv"
  echo "pushing_ghz_per_v = $&pushing_ghz_per_v"
  echo "en_ripple_ppm = $&en_ripple_ppm"
  echo "en_drift_ppm = $&en_drift_ppm"
  echo "vco_power_mw = $&vco_power_mw"
  echo "buf_power_mw = $&buf_power_mw"
else
  echo "ring: $&bad measurements gave no frequency"
end

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc

.end
