kayspreadsynth start of the bias taps and the ring from their enables
* ------------------------------------------------------------------------------------------
* start.sp : bias taps and ring ready after a cold enable
* ------------------------------------------------------------------------------------------
* rshunt gives the operating point a path at -40 C, where off devices leak too little.
.options method=trap rshunt=1e10

.param tref  = {10n/3}
.param ton   = 1n
.param tedge = 100p

* ==========================================================================================
* Supplies and controls
* ==========================================================================================
* The sequencer's flops raise the bias, ring, buffer and prescaler enables, cal and pchg on
* one reference edge, each through a standard cell's 2 kohm into its pin and wire. csel
* stays at the mid tap, band at 8 and vsel at code 64, their reset values. The filter
* starts discharged and the pump stays off.
Vdd     vdd     0       {vdd}
Vdds    vdds    0       {vdd}
Von     on      0       PWL(0 0 {ton} 0 {ton+tedge} {vdd})
Ren1    on      en_bias  2k
Ren2    on      en_vco   2k
Ren3    on      en_buf   2k
Ren4    on      en_presc 2k
Ren5    on      cal      2k
Ren6    on      pchg     2k
Cen1    en_bias  0      5f
Cen2    en_vco   0      5f
Cen3    en_buf   0      5f
Cen4    en_presc 0      5f
Cen5    cal      0      5f
Cen6    pchg     0      5f
Vb3     band3   0       {vdd}
Vb2     band2   0       0
Vb1     band1   0       0
Vb0     band0   0       0
Vcs1    csel1   0       0
Vcs0    csel0   0       {vdd}
Vvs6    vsel6   0       {vdd}
Vvs5    vsel5   0       0
Vvs4    vsel4   0       0
Vvs3    vsel3   0       0
Vvs2    vsel2   0       0
Vvs1    vsel1   0       0
Vvs0    vsel0   0       0
Vrst    rst     0       {vdd}
Vmc     mc      0       0
Vcpen   cpen    0       0
Vtr2    trim2   0       {vdd}
Vtr1    trim1   0       0
Vtr0    trim0   0       0
Vup     up      0       0
Vupb    upb     0       {vdd}
Vdn     dn      0       0
Vdnb    dnb     0       {vdd}
Vdrven  drven   0       0

* ==========================================================================================
* Blocks
* ==========================================================================================
Xbias   en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias
Xcp     up upb dn dnb trim2 trim1 trim0 ibias vctrl cpen vdds 0          cp
Xlpf    vctrl vpre pchg vdds 0                                           lpf
Xvco    vctrl vcal cal band3 band2 band1 band0 en_vco ring vdd 0         vco
Xbuf    ring clk en_buf vdd 0                                            buf
Xpresc  clk mc en_presc rst div cnt vdd 0                                presc
Xdrv    clk clkout drven vdd 0                                           drv
Cphy    clkout  0       20f
Cring   ring    0       {cwire}
Cclk    clk     0       {cwire}
Cvcal   vcal    0       {cwire}
Cvpre   vpre    0       {cwire}
Cibias  ibias   0       {cwire}
Ccnt    cnt     0       2f
Cdiv    div     0       3f

.ic v(vctrl)=0 v(xlpf.c1t)=0

.control
* ------------------------------------------------------------------------------------------
* Transient from the enable edge
* ------------------------------------------------------------------------------------------
* A 3 ps step times the ring to about 0.1 %, which is a tenth of one count in 100.
let failed = 0
rusage time
tran 3p 160n 0 3p
let ton   = 1e-9
let tend  = 160e-9
let tlast = tend - 20e-9
let vm    = v(vdd)[0]/2

* final values over the last 20 ns
meas tran vcal_fin avg v(vcal)     from=$&tlast to=$&tend
meas tran vg_fin   avg v(xvco.vg)  from=$&tlast to=$&tend
meas tran vpre_fin avg v(vpre)     from=$&tlast to=$&tend
meas tran vc1_fin  avg v(xlpf.c1t) from=$&tlast to=$&tend

* ------------------------------------------------------------------------------------------
* Ring frequency in windows of ten periods
* ------------------------------------------------------------------------------------------
* Windows follow each other from the first rise. The final frequency is the mean of the
* windows over the last 20 ns, and the ring is ready from the first window after which every
* window holds 0.1 % of it.
let t_first = -1
meas tran t_first when v(ring)=$&vm rise=1
if t_first < 0
  echo "error: the ring never started"
  let failed = failed + 1
end
* A window is timed only while its last rise lies two periods of the last window before the
* ring's last rise, so that no measure runs past the end of the run.
let t_end_rise = -1
meas tran t_end_rise when v(ring)=$&vm rise=LAST
let nwin  = 1000
let tw    = vector(1000)
let fw    = vector(1000)
let nw    = 0
let k     = 1
let ta    = t_first
let fprev = 2e9
let going = 1
if t_first < 0 or t_end_rise < t_first
  let going = 0
end
while going > 0
  if ta + 12/fprev < t_end_rise and nw < nwin
    let tb = -1
    let kb = k + 10
    meas tran tb when v(ring)=$&vm rise=$&kb
    if tb > ta
      let tw[nw] = ta
      let fw[nw] = 10/(tb - ta)
      let fprev = fw[nw]
      let nw = nw + 1
      let k = kb
      let ta = tb
    else
      echo "error: a ring window did not close"
      let failed = failed + 1
      let going = 0
    end
  else
    let going = 0
  end
end
let nfin = 0
let ffin = 0
let j = 0
while j < nw
  if tw[j] >= tlast
    let ffin = ffin + fw[j]
    let nfin = nfin + 1
  end
  let j = j + 1
end
if nfin < 5
  echo "error: fewer than five ring windows in the last 20 ns"
  let failed = failed + 1
  let nfin = 1
end
let ffin = ffin/nfin
let ready01 = tend
let ready1 = tend
let j = nw - 1
let keep01 = 1
let keep1 = 1
while j >= 0
  let e = abs(fw[j]/ffin - 1)
  if keep01 > 0 and e > 1e-3
    let keep01 = 0
  end
  if keep1 > 0 and e > 1e-2
    let keep1 = 0
  end
  if keep01 > 0
    let ready01 = tw[j]
  end
  if keep1 > 0
    let ready1 = tw[j]
  end
  let j = j - 1
end

* ------------------------------------------------------------------------------------------
* Settling of the taps and the filter
* ------------------------------------------------------------------------------------------
* Each time is the last crossing of 1 mV from the final value, so a node that leaves that
* band again later counts from its return.
let dcal = abs(v(vcal) - vcal_fin)
let dg   = abs(v(xvco.vg) - vg_fin)
let vcal_ready = -1
let vg_ready   = -1
meas tran vcal_ready when dcal=1e-3 cross=LAST
meas tran vg_ready   when dg=1e-3 cross=LAST
if vcal_ready < 0 or vg_ready < 0
  echo "error: a tap never settled into its band"
  let failed = failed + 1
end

* deviation of the ring's gate after 10 ns, while the filter is precharged from 0 V
let t10 = ton + 10e-9
meas tran vg_max max v(xvco.vg) from=$&t10 to=$&tend
meas tran vg_min min v(xvco.vg) from=$&t10 to=$&tend
let vg_dev = vg_max - vg_fin
if vg_fin - vg_min > vg_dev
  let vg_dev = vg_fin - vg_min
end
let fdev = 0
let j = 0
while j < nw
  if tw[j] >= t10
    let e = abs(fw[j]/ffin - 1)
    if e > fdev
      let fdev = e
    end
  end
  let j = j + 1
end

* C1 against the tap at each 10 ns mark from 60 ns
let tmark = ton + 60e-9
meas tran vc1_60 find v(xlpf.c1t) at=$&tmark
let tmark = ton + 100e-9
meas tran vc1_100 find v(xlpf.c1t) at=$&tmark
let tmark = ton + 150e-9
meas tran vc1_150 find v(xlpf.c1t) at=$&tmark

let ring_start_ns   = (t_first - ton)*1e9
let ring_ready_ns   = (ready01 - ton)*1e9
let ring_ready1_ns  = (ready1 - ton)*1e9
let vcal_ready_ns   = (vcal_ready - ton)*1e9
let vg_ready_ns     = (vg_ready - ton)*1e9
let ring_ghz        = ffin/1e9
let vg_dev_mv       = vg_dev*1e3
let ring_dev_pct    = fdev*100
let c1_gap60_mv     = (vpre_fin - vc1_60)*1e3
let c1_gap100_mv    = (vpre_fin - vc1_100)*1e3
let c1_gap150_mv    = (vpre_fin - vc1_150)*1e3
echo "ring windows = $&nw"
echo "vcal_final_v = $&vcal_fin"
echo "vpre_final_v = $&vpre_fin"
echo "ring_ghz = $&ring_ghz"
echo "ring_start_ns = $&ring_start_ns"
echo "ring_ready1_ns = $&ring_ready1_ns"
echo "ring_ready_ns = $&ring_ready_ns"
echo "vcal_ready_ns = $&vcal_ready_ns"
echo "vg_ready_ns = $&vg_ready_ns"
echo "vg_dev_mv = $&vg_dev_mv"
echo "ring_dev_pct = $&ring_dev_pct"
echo "c1_gap60_mv = $&c1_gap60_mv"
echo "c1_gap100_mv = $&c1_gap100_mv"
echo "c1_gap150_mv = $&c1_gap150_mv"
echo "start_failures = $&failed"
rusage time
.endc
.end
