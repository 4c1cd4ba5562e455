ring : band curves of vco loaded by buf, presc and drv
* ------------------------------------------------------------------------------------------
* ring.sp : band curves, gain, linearity and enable ripple of the ring
* ------------------------------------------------------------------------------------------

* ==========================================================================================
* Stimulus
* ==========================================================================================
.param b0=0 b1=0 b2=0 b3=0 sw=0 td0=1n ts=2n
.param va=0.2 vb=0.2
.param dv=0 t0=1n tw=1n
.param tp=1 dvp=0.01 tr=1 dvr=0.02 twr=3.5n

* vco supply, stepped up and down for pushing
Vdd    vdd    0  PWL(0 {vdd} {tp} {vdd} {tp+10p} {vdd+dvp} {tp+1.8n} {vdd+dvp}
+                    {tp+1.8n+10p} {vdd-dvp} {tp+3.6n} {vdd-dvp} {tp+3.6n+10p} {vdd})
Vddb   vddb   0  {vdd}
Vddp   vddp   0  {vdd}

* vctrl is a square wave from va to vb, one period a band slot of ts, plus a staircase of six
* steps of dv that returns to mid
Vbase  vbase  0  PULSE({va} {vb} {td0+ts/2} 20p 20p {ts/2-20p} {ts})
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
* band bits count up once a slot while sw is 1
Vb3    band3  0  PULSE({b3*vdd} {(b3+sw)*vdd} {td0+8*ts} 20p 20p {8*ts-20p} {16*ts})
Vb2    band2  0  PULSE({b2*vdd} {(b2+sw)*vdd} {td0+4*ts} 20p 20p {4*ts-20p} {8*ts})
Vb1    band1  0  PULSE({b1*vdd} {(b1+sw)*vdd} {td0+2*ts} 20p 20p {2*ts-20p} {4*ts})
Vb0    band0  0  PULSE({b0*vdd} {(b0+sw)*vdd} {td0+ts} 20p 20p {ts-20p} {2*ts})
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
.options method=trap rshunt=1e10

.control
let nb    = 16
let flo   = vector(16)
let fhi   = vector(16)
let bad   = 0
let b     = 0

* ------------------------------------------------------------------------------------------
* Band ends
* ------------------------------------------------------------------------------------------
* Band 0 alone gives the lowest frequency, which sets the slot of the sweep. The sweep then
* counts through the bands in one run, each slot at 0.20 V and then at 0.50 V, and times one
* period once the ring and the voltage-to-current loop have settled in each half. The ring
* runs 0.1 % slow for about 2 ns after it starts, so the first slot begins late.
let f0 = 0
let tw0 = 0.5e-9 + 3/2e9
let tstop = tw0 + 2.2/2e9
reset
tran 3p $&tstop 0 3p
let vm = v(vddb)[0]/2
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

* The top band runs near 2.7 times band 0, so the step gives it 50 points a period.
let td0v = 1.5e-9 + 3/f0
let tsv  = 2*(0.7e-9 + 2.2/f0)
let tstop = td0v + 16*tsv
let tstep = 1/(50*2.7*f0)
if tstep > 4e-12
  let tstep = 4e-12
end
alterparam sw  = 1
alterparam va  = 0.2
alterparam vb  = 0.5
alterparam td0 = $&td0v
alterparam ts  = $&tsv
reset
tran $&tstep $&tstop 0 $&tstep
let vm = v(vddb)[0]/2
let b = 0
while b < nb
  let tw0 = td0v + b*tsv + 0.7e-9
  let tw1 = td0v + (b + 0.5)*tsv + 0.7e-9
  let tend0 = td0v + (b + 0.5)*tsv
  let tend1 = td0v + (b + 1)*tsv
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=vm rise=1 td=$&tw0
  meas tran t2 when v(clk)=vm rise=2 td=$&tw0
  if t1 > 0 and t2 > t1 and t2 < tend0
    let flo[b] = 1/(t2 - t1)
  else
    let bad = bad + 1
  end
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=vm rise=1 td=$&tw1
  meas tran t2 when v(clk)=vm rise=2 td=$&tw1
  if t1 > 0 and t2 > t1 and t2 < tend1
    let fhi[b] = 1/(t2 - t1)
  else
    let bad = bad + 1
  end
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
* step, since 4 ps can stop trap at ff and -40 C with the time step too small. A second
* run at 0.35 V with a 1 ps step times whole periods over 1.5 ns before, during and after a
* 1.9 ns, 20 mV dip of en through 2 kohm, since a 2 ps step leaves about 30 ppm of timing
* noise in 3 ns windows. The ring drifts by tens of ppm for some nanoseconds after it
* starts, so the first window opens at 5 ns. The powers are averaged over whole periods of
* the first window.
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
let twv  = 0.6e-9 + 5.2/fg
let t0v  = 2e-9 + 3/fg + 5.2/fg
let tpv  = t0v + 7*twv
let tstop = tpv + 3.7e-9
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam sw = 0
alterparam va = 0.2
alterparam vb = 0.2
alterparam dv = 0.05
alterparam t0 = $&t0v
alterparam tw = $&twv
alterparam tp = $&tpv
reset
tran 3p $&tstop 0 3p
let vm = v(vddb)[0]/2
let k = 0
while k < nv
  let tstart = t0v - 5.2/fg
  let tend = t0v
  if k > 0
    let tstart = t0v + (k - 1)*twv + 0.6e-9
    let tend = t0v + k*twv
  end
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=vm rise=1 td=$&tstart
  meas tran t2 when v(clk)=vm rise=5 td=$&tstart
  if t1 > 0 and t2 > t1 and t2 < tend
    let fcur[k] = 4/(t2 - t1)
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
  let tstart = tpv + 0.6e-9 + k*1.8e-9
  let tend = tstart + 1.15e-9
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=vm rise=1 td=$&tstart
  meas tran t2 when v(clk)=vm rise=5 td=$&tstart
  if t1 > 0 and t2 > t1 and t2 < tend
    let fpush[k] = 4/(t2 - t1)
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
alterparam vb  = 0.35
alterparam dv  = 0
alterparam tp  = 1
alterparam tr  = $&trv
alterparam twr = 1.9e-9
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
  let n2 = nper + 1
  meas tran t1 when v(clk)=vm rise=1 td=$&tstart
  meas tran t2 when v(clk)=vm rise=$&n2 td=$&tstart
  if t1 > 0 and t2 > t1 and t2 < tend
    let fen[k] = nper/(t2 - t1)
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
.endc

.end
