ring : band curves of vco loaded by buf
* ------------------------------------------------------------------------------------------
* ring.sp : band curves of the ring through its buffer
* ------------------------------------------------------------------------------------------

* ==========================================================================================
* Stimulus
* ==========================================================================================
.param b0=0 b1=0 b2=0 b3=0 tw=1n ts=4n

Vdd    vdd    0  {vdd}
Vddb   vddb   0  {vdd}
* vctrl staircase 0.20 to 0.50 V after the band bank's off branches have settled
Vctrl  vctrl  0  PWL(0 0.35 10p 0.20 {ts+tw} 0.20 {ts+tw+5p} 0.25 {ts+2*tw} 0.25
+                 {ts+2*tw+5p} 0.30 {ts+3*tw} 0.30 {ts+3*tw+5p} 0.35 {ts+4*tw} 0.35
+                 {ts+4*tw+5p} 0.40 {ts+5*tw} 0.40 {ts+5*tw+5p} 0.45 {ts+6*tw} 0.45
+                 {ts+6*tw+5p} 0.50)  ac 1
Vcal   vcal   0  0.35
Vcalen cal    0  0
Ven    en     0  PWL(0 0 20p {vdd})
Vb3    band3  0  {b3*vdd}
Vb2    band2  0  {b2*vdd}
Vb1    band1  0  {b1*vdd}
Vb0    band0  0  {b0*vdd}

* ==========================================================================================
* Ring and buffer
* ==========================================================================================
Xvco   vctrl vcal cal band3 band2 band1 band0 en tap vdd 0 vco
Xbuf   tap clk en vddb 0 buf
* prescaler clock input and output driver input
Cload  clk    0  6f

.options method=trap

* ==========================================================================================
* Band sweep
* ==========================================================================================
* Each band restarts the ring from its held state. An off branch of the bank settles its
* floating plate over a few nanoseconds, so the staircase starts after 4 ns. Each vctrl step
* lasts tw, and its second to sixth rising edges give four whole periods. tw follows the
* previous band's slowest frequency, so slow corners still get them. Vectors made before the
* first analysis live in the constants plot and survive each band's destroy.
.control
let nv    = 7
let nb    = 16
let ftab  = 0*vector(112)
let fgues = 1.8e9
let bad   = 0
let pvco  = 0
let pbuf  = 0
let b     = 0
while b < nb
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4) - 2*floor(b/8)
  let bit3 = floor(b/8)
  let twv  = 7/fgues
  let tsv  = 4e-9
  let tstop = tsv + 7*twv
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam tw = $&twv
  alterparam ts = $&tsv
  reset
  tran 1p $&tstop 0 2p
  let vm = v(vdd)[0]/2
  let k = 0
  while k < nv
    let tdk = tsv + k*twv
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(clk)=vm rise=2 td=$&tdk
    meas tran t2 when v(clk)=vm rise=6 td=$&tdk
    let ok = 0
    let fk = 0
    if t2 > t1 and t1 > 0 and t2 < tdk + twv
      let ok = 1
      let fk = 4/(t2 - t1)
      if b = 8 and k = 3
        meas tran ivco avg i(Vdd) from=t1 to=t2
        meas tran ibuf avg i(Vddb) from=t1 to=t2
        let pvco = -ivco*v(vdd)[0]*1e3
        let pbuf = -ibuf*v(vdd)[0]*1e3
      end
    end
    if ok = 1
      let ftab[16*k + b] = fk
      let fg = fk/1e9
      let vcv = 0.2 + 0.05*k
      echo "ftable $&b $&vcv $&fg"
    else
      let bad = bad + 1
    end
    let k = k + 1
  end
  if ftab[b] > 0
    let fgues = 0.97*ftab[b]
  end
  destroy all
  let b = b + 1
end

* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
let fmin  = 1e12
let fmax  = 0
let ovmin = 10
let stmax = 0
let spmin = 1e3
let srmin = 10
let srmax = 0
let b = 0
while b < nb
  let flo = ftab[b]
  let fhi = ftab[16*6 + b]
  let fmid = ftab[16*3 + b]
  let span = 100*(fhi - flo)/fmid
  if span < spmin
    let spmin = span
  end
  let chord = (fhi - flo)/0.3
  let k = 0
  while k < nv
    let fk = ftab[16*k + b]
    if fk < fmin
      let fmin = fk
    end
    if fk > fmax
      let fmax = fk
    end
    if k = 0
      let slope = (ftab[16 + b] - fk)/0.05
    else
      if k = 6
        let slope = (fk - ftab[16*5 + b])/0.05
      else
        let slope = (ftab[16*(k + 1) + b] - ftab[16*(k - 1) + b])/0.1
      end
    end
    let sr = slope/chord
    if sr < srmin
      let srmin = sr
    end
    if sr > srmax
      let srmax = sr
    end
    if b < 15
      let step = 100*(ftab[16*k + b + 1]/fk - 1)
      if step > stmax
        let stmax = step
      end
    end
    let k = k + 1
  end
  if b < 15
    let fhi1 = ftab[16*6 + b + 1]
    let flo1 = ftab[b + 1]
    let ov = (fhi - flo1)/(fhi1 - flo1)
    if ov < ovmin
      let ovmin = ov
    end
  end
  let b = b + 1
end
let kvco = (ftab[16*4 + 8] - ftab[16*2 + 8])/0.1/1e9

* input capacitance at vctrl with the ring held, band 8, vctrl 0.35 V
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
ac lin 1 1e9 1e9
let cin = abs(imag(i(Vctrl)))/(2*pi*1e9)*1e15

if bad = 0
  let fmin_ghz          = fmin/1e9
  let fmax_ghz          = fmax/1e9
  let overlap_min       = ovmin
  let band_step_max_pct = stmax
  let span_min_pct      = spmin
  let kvco_ghz_per_v    = kvco
  let slope_ratio_min   = srmin
  let slope_ratio_max   = srmax
  let power_mw          = pvco + pbuf
  let vco_power_mw      = pvco
  let buf_power_mw      = pbuf
  let cin_vctrl_ff      = cin
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_min = $&overlap_min"
  echo "band_step_max_pct = $&band_step_max_pct"
  echo "span_min_pct = $&span_min_pct"
  echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
  echo "slope_ratio_min = $&slope_ratio_min"
  echo "slope_ratio_max = $&slope_ratio_max"
  echo "power_mw = $&power_mw"
  echo "vco_power_mw = $&vco_power_mw"
  echo "buf_power_mw = $&buf_power_mw"
  echo "cin_vctrl_ff = $&cin_vctrl_ff"
else
  echo "ring: $&bad points gave no frequency"
end
.endc

.end
