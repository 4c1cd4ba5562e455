ring : band curves of vco loaded by buf, presc and drv
* ------------------------------------------------------------------------------------------
* ring.sp : band curves, gain, linearity and enable ripple of the ring
* ------------------------------------------------------------------------------------------

* ==========================================================================================
* Stimulus
* ==========================================================================================
.param b0=0 b1=0 b2=0 b3=0 va=0.2
.param dv=0 t0=1n tw=1n
.param tp=1 tps=1.8n dvp=0.01 tr=1 dvr=0.02 twr=3.5n

* vco supply, stepped up and down for pushing
Vdd    vdd    0  PWL(0 {vdd} {tp} {vdd} {tp+10p} {vdd+dvp} {tp+tps} {vdd+dvp}
+                    {tp+tps+10p} {vdd-dvp} {tp+2*tps} {vdd-dvp} {tp+2*tps+10p} {vdd})
Vddb   vddb   0  {vdd}
Vddp   vddp   0  {vdd}

* vctrl at va, stepped by the sweep through alter, plus a staircase of six steps of dv that
* returns to mid
Vbase  vbase  0  PWL(0 {va} 1 {va})
Vstair vctrl  vbase PWL(0 0 {t0} 0 {t0+20p} {dv} {t0+tw} {dv} {t0+tw+20p} {2*dv}
+                  {t0+2*tw} {2*dv} {t0+2*tw+20p} {3*dv} {t0+3*tw} {3*dv} {t0+3*tw+20p} {4*dv}
+                  {t0+4*tw} {4*dv} {t0+4*tw+20p} {5*dv} {t0+5*tw} {5*dv} {t0+5*tw+20p} {6*dv}
+                  {t0+6*tw} {6*dv} {t0+6*tw+20p} {3*dv})
Vcal   vcal   0  0.35
Vcalen cal    0  0

* en through a standard cell's 2 kohm into 5 fF of pin and wire, with a 20 mV dip for the
* ripple check. Its 100 ps edges keep trap from stopping at -40 C.
Ven    ensrc  0  PWL(0 {vdd} {tr} {vdd} {tr+100p} {vdd-dvr} {tr+twr} {vdd-dvr} {tr+twr+100p} {vdd})
Ren    ensrc  en 2k
Cen    en     0  5f
* band bits, held here and stepped by the sweep through alter
Vb3    band3  0  PWL(0 {b3*vdd} 1 {b3*vdd})
Vb2    band2  0  PWL(0 {b2*vdd} 1 {b2*vdd})
Vb1    band1  0  PWL(0 {b1*vdd} 1 {b1*vdd})
Vb0    band0  0  PWL(0 {b0*vdd} 1 {b0*vdd})
* wire loads of the logic outputs
Cb3    band3  0  0.5f
Cb2    band2  0  0.5f
Cb1    band1  0  0.5f
Cb0    band0  0  0.5f
Ccal   cal    0  0.5f

* ==========================================================================================
* Ring and its loads
* ==========================================================================================
* The prescaler runs its divide-by-2 with the 4/5 stage held, as during calibration counts.
Xvco   vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco
Xbuf   ring clk vddb vddb 0 buf
Vpen   presen 0  PWL(0 0 20p {vdd})
Cpen   presen 0  0.5f
Xpresc clk 0 presen vddp div cnt vddp 0 presc
Xdrv   clk clkout vddp vddp 0 drv
Cphy   clkout 0  20f
Cring  ring   0  {cwire}
Cclk   clk    0  {cwire}
Ccnt   cnt    0  2f
Cdiv   div    0  3f

* The prescaler is enabled just after the operating point, which its dynamic nodes make hard
* to find while the ring sits at its midpoint. rshunt gives the operating point a path at
* -40 C, where off devices leak too little.
.options method=trap klu rshunt=1e10

.control
let nb    = 16
let flo   = vector(16)
let fhi   = vector(16)
let bad   = 0
let b     = 0
let vddv  = 0

* ------------------------------------------------------------------------------------------
* Band ends
* ------------------------------------------------------------------------------------------
* Band 0 alone gives the lowest frequency, which sets the windows of the sweep. The sweep
* then steps down through the bands in one run, all at 0.20 V and then all at 0.50 V, and
* times one period in each slot once the ring has settled. A band change leaves the ring up
* to 1.7 % off after 0.25 ns and 0.2 % off after 0.45 ns, so a slot waits 0.7 ns. Stepping up
* through the bands left band 3 1 % slow after 0.7 ns, and stepping vctrl down 0.15 % fast.
* The one vctrl step, up and with the jump from band 0 to band 15, waits 2 ns. Started in
* band 15, the ring still runs 0.3 % slow 3.4 ns after it starts, so the first slot begins
* 2 ns later than that.
let f0 = 0
let tw0 = 0.5e-9 + 3/2e9
let tstop = tw0 + 2.2/2e9
reset
tran 3p $&tstop 0 3p
let vm = v(vddb)[0]/2
let vddv = v(vddb)[0]
let t1 = -1
let t2 = -1
meas tran t1 when v(clk)=vm rise=1 td=$&tw0
meas tran t2 when v(clk)=vm rise=2 td=$&tw0
if t1 > 0 and t2 > t1
  let f0 = 1/(t2 - t1)
else
  let bad = bad + 1
  let f0 = 2e9
end
destroy all

* slot times
* A slot times one period from the first crossing of the ring's output either way, so its
* window holds 1.8 periods of band 0 shortened by 3.5 % a band, under the least band step
* met at any corner (4.4 %). A band whose third crossing misses its window counts as an
* error.
let nslot = 2*nb
let bslot = vector(32)
let vslot = vector(32)
let tslot = vector(33)
let topen = vector(32)
let winb  = vector(16)
let winb[0] = 1.8/f0
let b = 1
while b < nb
  let winb[b] = winb[b - 1]/1.035
  let b = b + 1
end
let tslot[0] = 3.5e-9 + 3/f0
let k = 0
while k < nslot
  let bslot[k] = nb - 1 - (k - nb*floor(k/nb))
  let vslot[k] = floor(k/nb)
  let b = bslot[k]
  let topen[k] = tslot[k] + 0.7e-9
  if k = nb
    let topen[k] = tslot[k] + 2e-9
  end
  let tslot[k + 1] = topen[k] + winb[b]
  let k = k + 1
end

* band bits and vctrl as PWL lists, 20 ps edges at the slot starts
compose pow2 values 1 2 4 8 16
let n = 0
let b = bslot[0]
let hold = vector(4)
while n < 4
  let hold[n] = vddv*(floor(b/pow2[n]) - 2*floor(b/pow2[n + 1]))
  let n = n + 1
end
let h0 = hold[0]
let h1 = hold[1]
let h2 = hold[2]
let h3 = hold[3]
set pwl0 = ( 0 $&h0 )
set pwl1 = ( 0 $&h1 )
set pwl2 = ( 0 $&h2 )
set pwl3 = ( 0 $&h3 )
set pwlv = ( 0 0.2 )
let k = 1
while k < nslot
  let b  = bslot[k]
  let ta = tslot[k]
  let tb = tslot[k] + 20e-12
  if vslot[k] ne vslot[k - 1]
    let vfrom = 0.2 + 0.3*vslot[k - 1]
    let vto   = 0.2 + 0.3*vslot[k]
    set pwlv = ( $pwlv $&ta $&vfrom $&tb $&vto )
  end
  let n = 0
  while n < 4
    let now  = vddv*(floor(b/pow2[n]) - 2*floor(b/pow2[n + 1]))
    let last = hold[n]
    if now ne last
      if n = 0
        set pwl0 = ( $pwl0 $&ta $&last $&tb $&now )
      end
      if n = 1
        set pwl1 = ( $pwl1 $&ta $&last $&tb $&now )
      end
      if n = 2
        set pwl2 = ( $pwl2 $&ta $&last $&tb $&now )
      end
      if n = 3
        set pwl3 = ( $pwl3 $&ta $&last $&tb $&now )
      end
    end
    let hold[n] = now
    let n = n + 1
  end
  let k = k + 1
end

* The top band runs near 2.7 times band 0, so the step gives it 50 points a period.
let tstop = tslot[nslot]
let tstep = 1/(50*2.7*f0)
if tstep > 4e-12
  let tstep = 4e-12
end
rusage time
reset
alter @vbase[pwl] = [ $pwlv ]
alter @vb0[pwl] = [ $pwl0 ]
alter @vb1[pwl] = [ $pwl1 ]
alter @vb2[pwl] = [ $pwl2 ]
alter @vb3[pwl] = [ $pwl3 ]
tran $&tstep $&tstop 0 $&tstep
let vm = v(vddb)[0]/2
let k = 0
while k < nslot
  let b = bslot[k]
  let tw0 = topen[k]
  let tend = tslot[k + 1]
  let t2 = -1
  let dt = -1
  meas tran t2 when v(ring)=vm cross=3 td=$&tw0
  meas tran dt trig v(ring) val=$&vm cross=1 td=$&tw0 targ v(ring) val=$&vm cross=3 td=$&tw0
  if dt > 0 and t2 > 0 and t2 < tend
    if vslot[k] = 0
      let flo[b] = 1/dt
    else
      let fhi[b] = 1/dt
    end
  else
    let bad = bad + 1
  end
  let k = k + 1
end
let b = 0
while b < nb
  let fg0 = flo[b]/1e9
  let fg1 = fhi[b]/1e9
  echo "ftable $&b 0.2 $&fg0"
  echo "ftable $&b 0.5 $&fg1"
  let b = b + 1
end
destroy all

.endc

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
