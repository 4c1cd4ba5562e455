bias bench
* ------------------------------------------------------------------------------------------
* bias.sp : unit current, tap accuracy, settling into the filter and power
* ------------------------------------------------------------------------------------------
* rshunt gives every node 10 G to ground. Without it trap stalls at some corners on the
* first code edge (timestep too small).
.options method=trap rshunt=1e10

* ==========================================================================================
* Supplies and controls
* ==========================================================================================
* Both copies are enabled from the start. The settling copy steps csel low, high, low, mid at
* 0, 30, 60 and 90 ns, and the code 0, 127, 0, 63, 64 at 0, 100, 400, 700 and 1000 ns.
Vsup    vdd     0       {vdd}
Vir     nir     0       {3*vdd/7}
Rir     nir     0       {23.2k*rspread}
Vsups   vdds    0       {vdd}
Vcp     vddc    0       {vdd}
Ven     en      0       {vdd}
Vpchg   pchg    0       {vdd}
Vlo     lo      0       0
Vhi     hi      0       {vdd}
Vc1     csel1   0       PWL(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0)
Vc0     csel0   0       PWL(0 0 90n 0 90.05n {vdd})
Vs6     vsel6   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 1000n 0 1000.05n {vdd})
Vs5     vsel5   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 700n 0 700.05n {vdd}
+                           1000n {vdd} 1000.05n 0)
Vs4     vsel4   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 700n 0 700.05n {vdd}
+                           1000n {vdd} 1000.05n 0)
Vs3     vsel3   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 700n 0 700.05n {vdd}
+                           1000n {vdd} 1000.05n 0)
Vs2     vsel2   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 700n 0 700.05n {vdd}
+                           1000n {vdd} 1000.05n 0)
Vs1     vsel1   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 700n 0 700.05n {vdd}
+                           1000n {vdd} 1000.05n 0)
Vs0     vsel0   0       PWL(0 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 700n 0 700.05n {vdd}
+                           1000n {vdd} 1000.05n 0)

* ==========================================================================================
* Settling copy and its loads
* ==========================================================================================
* The filter is precharged through its switches, and the pump idles with its current in the
* idle branch, as during a precharge after the pump has run.
Xbias   en ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0   bias
Vim     ibias   ibc     0
Xcp     lo hi lo hi lo lo lo ibc vctrl en vddc 0                    cp
Xlpf    vctrl vpre pchg vddc 0                                      lpf
* the ring's gate switches
Cgate   vcal    0       10f
Cvpre   vpre    0       {cwire}
Cvcal   vcal    0       {cwire}
Cibias  ibias   0       {cwire}

* ==========================================================================================
* Static copy
* ==========================================================================================
* Its code sources are stepped through all 128 codes by operating points.
Vt6     t6      0       0
Vt5     t5      0       0
Vt4     t4      0       0
Vt3     t3      0       0
Vt2     t2      0       0
Vt1     t1      0       0
Vt0     t0      0       0
Vtc1    tc1     0       0
Vtc0    tc0     0       0
Xstat   en ibs vps vcs t6 t5 t4 t3 t2 t1 t0 tc1 tc0 vdds 0          bias
Vims    ibs     ibsc    0
Xcps    lo hi lo hi lo lo lo ibsc vcs2 en vddc 0                    cp
Xlpfs   vcs2 vps pchg vddc 0                                        lpf

.control
setplot const
let vd = 0
let tap_err_mv = -1
let tap_err_code = -1
let tap_dnl_lsb = -1
let vpre_code0_v = -1
let vpre_code64_v = -1
let vpre_code127_v = -1
let vcal_lo_v = -1
let vcal_mid_v = -1
let vcal_hi_v = -1
let vcal_err_mv = -1
let iunit_ua = -1
let iunit_err_pct = -1
let ioff_ua = -1
let power_mw = -1
let vcal_settle_ns = -1
let settle_up_ns = -1
let settle_down_ns = -1
let settle_mid_ns = -1
let settle_lsb_ns = -1
let settle_ns = -1
let settle_err_mv = -1

* ==========================================================================================
* Tap line over all codes
* ==========================================================================================
op
let vdop = v(vdd)
let ibop = i(vims)
let irop = i(vir)
let vlop = v(vcs)
set pl = $curplot
setplot const
let vd = {$pl}.vdop
let ib = {$pl}.ibop
let iideal = {$pl}.irop
let vcl = {$pl}.vlop
destroy $pl
let ok = 1
let vp = vector(128)
let k = 0
while k < 128
  alter vt6 dc = floor(k/64)*vd
  alter vt5 dc = (floor(k/32) - 2*floor(k/64))*vd
  alter vt4 dc = (floor(k/16) - 2*floor(k/32))*vd
  alter vt3 dc = (floor(k/8) - 2*floor(k/16))*vd
  alter vt2 dc = (floor(k/4) - 2*floor(k/8))*vd
  alter vt1 dc = (floor(k/2) - 2*floor(k/4))*vd
  alter vt0 dc = (k - 2*floor(k/2))*vd
  op
  let vnow = v(vps)
  set pl = $curplot
  setplot const
  let vp[k] = {$pl}.vnow
  destroy $pl
  let k = k + 1
end
let code = vector(128)
let ideal = vd*(2/7 + code/127*3/7)
let err = (vp - ideal)*1e3
let aerr = abs(err)
let lsb = vd*3/7/127
let steps = (vp[1,127] - vp[0,126])/lsb - 1
let worst = vecmax(aerr)
let k = 0
while k < 128
  if aerr[k] = worst
    let tap_err_code = k
  end
  let k = k + 1
end

* calibration taps
alter vtc0 dc = vd
op
let vmop = v(vcs)
set pl = $curplot
setplot const
let vcm = {$pl}.vmop
destroy $pl
alter vtc0 dc = 0
alter vtc1 dc = vd
op
let vhop = v(vcs)
set pl = $curplot
setplot const
let vch = {$pl}.vhop
destroy $pl

* off current
alter ven dc = 0
op
let ioffop = i(vsup)
set pl = $curplot
setplot const
let ioff = {$pl}.ioffop
destroy $pl
alter ven dc = vd

* ==========================================================================================
* Settling
* ==========================================================================================
tran 0.1n 1300n 0 0.2n
let tend = time[length(time)-1]
let half = vd*3/7/127/2
let isup = 1
meas tran isup avg i(vsup) from=350n to=395n
let tset = vector(4)
let tstart = vector(4)
let tstart[0] = 100n
let tstart[1] = 400n
let tstart[2] = 700n
let tstart[3] = 1000n
let tcode = vector(4)
let tcode[0] = 127
let tcode[1] = 0
let tcode[2] = 63
let tcode[3] = 64
let ferr = 0
let j = 0
while j < 4
  let ts = tstart[j]
  let tb = ts + 280n
  let te = ts + 299n
  let vfin = -1
  meas tran vfin avg v(xlpf.c1t) from=$&tb to=$&te
  let dev = abs(v(xlpf.c1t) - vfin)
  let tlast = -1
  meas tran tlast when dev=$&half fall=last from=$&ts to=$&te
  if vfin > 0
    if tlast > ts
      let tset[j] = (tlast - ts)*1e9
    end
  end
  let e = abs(vfin - vd*(2/7 + tcode[j]/127*3/7))*1e3
  if e > ferr
    let ferr = e
  end
  let j = j + 1
end
* vcal from the low tap to high, high to low and low to mid, each read to 3 mV
let vset = vector(3)
let vstart = vector(3)
let vstart[0] = 30n
let vstart[1] = 60n
let vstart[2] = 90n
let j = 0
while j < 3
  let ts = vstart[j]
  let tb = ts + 8n
  let te = ts + 9.9n
  let vfin = -1
  meas tran vfin avg v(vcal) from=$&tb to=$&te
  let dev = abs(v(vcal) - vfin)
  let tlast = -1
  meas tran tlast when dev=3m fall=last from=$&ts to=$&te
  if vfin > 0
    if tlast > ts
      let vset[j] = (tlast - ts)*1e9
    end
  end
  let j = j + 1
end

* ==========================================================================================
* Figures
* ==========================================================================================
if tend > 1299n
  let tap_err_mv = worst
  let tap_dnl_lsb = vecmax(abs(steps))
  let vpre_code0_v = vp[0]
  let vpre_code64_v = vp[64]
  let vpre_code127_v = vp[127]
  let vcal_lo_v = vcl
  let vcal_mid_v = vcm
  let vcal_hi_v = vch
  let el = abs(vcl - vd*2/7)
  let em = abs(vcm - vd*3.5/7)
  let eh = abs(vch - vd*5/7)
  let vcal_err_mv = el*1e3
  if em > el
    let vcal_err_mv = em*1e3
  end
  if eh*1e3 > vcal_err_mv
    let vcal_err_mv = eh*1e3
  end
  if ib > 0
    let iunit_ua = ib*1e6
    let iunit_err_pct = (-ib/iideal - 1)*100
  end
  if isup < 0
    let power_mw = -isup*vd*1e3
  end
  let ioff_ua = -ioff*1e6
  if vecmin(tset) > 0
    let settle_up_ns = tset[0]
    let settle_down_ns = tset[1]
    let settle_mid_ns = tset[2]
    let settle_lsb_ns = tset[3]
    let settle_ns = vecmax(tset)
    let settle_err_mv = ferr
  end
  if vecmin(vset) > 0
    let vcal_settle_ns = vecmax(vset)
  end
end
echo "tap_err_mv = $&tap_err_mv"
echo "tap_err_code = $&tap_err_code"
echo "tap_dnl_lsb = $&tap_dnl_lsb"
echo "vpre_code0_v = $&vpre_code0_v"
echo "vpre_code64_v = $&vpre_code64_v"
echo "vpre_code127_v = $&vpre_code127_v"
echo "vcal_lo_v = $&vcal_lo_v"
echo "vcal_mid_v = $&vcal_mid_v"
echo "vcal_hi_v = $&vcal_hi_v"
echo "vcal_err_mv = $&vcal_err_mv"
echo "iunit_ua = $&iunit_ua"
echo "iunit_err_pct = $&iunit_err_pct"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "settle_lsb_ns = $&settle_lsb_ns"
echo "settle_ns = $&settle_ns"
echo "settle_err_mv = $&settle_err_mv"
echo "vcal_settle_ns = $&vcal_settle_ns"
echo "power_mw = $&power_mw"
echo "ioff_ua = $&ioff_ua"
.endc
.end
