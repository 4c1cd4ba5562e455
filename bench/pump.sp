pump bench
* ------------------------------------------------------------------------------------------
* pump.sp : pump currents over trim and vctrl, up/down match, overlap and power
* ------------------------------------------------------------------------------------------
* rshunt gives every node 10 G to ground, which keeps trap from stalling on the first edges.
.options method=trap rshunt=1e10
.param tref={1/300meg}

* ==========================================================================================
* Supplies and controls
* ==========================================================================================
* The detector, pump and filter of the loop copy share vdd, whose current is the power figure.
* The five pump copies that measure the trim table run from vddt, every bias block from vddb.
Vsup    vdd     0       {vdd}
Vsupt   vddt    0       {vdd}
Vbsup   vddb    0       {vdd}
Ven     en      0       {vdd}
Venc    enc     0       {vdd}
Vpchg   pchg    0       {vdd}
Vlo     lo      0       0
Vhi     hi      0       {vdd}
* the loop copy runs at trim code 4, its filter precharged to tap 64
Vt2     trim2   0       {vdd}
Vt1     trim1   0       0
Vt0     trim0   0       0

* ==========================================================================================
* Loop copy at zero phase error
* ==========================================================================================
* ref and div are the same clock through equal source resistors. The filter's precharge path
* holds vctrl at vpre, and Vpump reads the pump's net charge in each cycle.
Vref    refs    0       PULSE(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
Vdiv    divs    0       PULSE(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
Rref    refs    ref     200
Rdiv    divs    div     200
Xbl     en ibias vpre vcal hi lo lo lo lo lo lo lo hi vddb 0        bias
Xpfd    ref div up upb dn dnb en vdd 0                              pfd
Xcp     up upb dn dnb trim2 trim1 trim0 ibias vout en vdd 0         cp
Vpump   vout    vctrl   0
Xlpf    vctrl vpre pchg vdd 0                                       lpf
Cref    ref     0       {cwire}
Cdiv    div     0       {cwire}
Cup     up      0       {cwire}
Cupb    upb     0       {cwire}
Cdn     dn      0       {cwire}
Cdnb    dnb     0       {cwire}
Cibias  ibias   0       {cwire}
Cvcal   vcal    0       10f

* ==========================================================================================
* Trim table copies
* ==========================================================================================
* Each code runs from its own operating point, so the amplifier starts settled. Both currents
* flow into vctrl together from 3.0 to 3.8 ns, which reads their difference. Then the down
* current flows alone from 4.1 to 4.6 ns while both up switches are open, so idle and the
* amplifier hold still. The up current alone is not measured, as the amplifier answers a lone
* up pulse within it.
Vmu     mu      0       PWL(0 0 3n 0 3.02n {vdd} 3.8n {vdd} 3.82n 0 4.1n 0 4.12n {vdd} 4.6n {vdd}
+                           4.62n 0)
Vmub    mub     0       PWL(0 {vdd} 3n {vdd} 3.02n 0 3.8n 0 3.82n {vdd})
Vmd     md      0       PWL(0 0 3n 0 3.02n {vdd} 3.8n {vdd} 3.82n 0 4.1n 0 4.12n {vdd} 4.6n {vdd}
+                           4.62n 0)
Vmdb    mdb     0       PWL(0 {vdd} 3n {vdd} 3.02n 0 3.8n 0 3.82n {vdd} 4.1n {vdd} 4.12n 0
+                           4.6n 0 4.62n {vdd})
Vq2     q2      0       0
Vq1     q1      0       0
Vq0     q0      0       0
Vc0     vc0     0       0.200
Vc1     vc1     0       0.275
Vc2     vc2     0       0.350
Vc3     vc3     0       0.425
Vc4     vc4     0       0.500
Xb0     en ib0 vp0 vk0 hi lo lo lo lo lo lo lo hi vddb 0            bias
Xb1     en ib1 vp1 vk1 hi lo lo lo lo lo lo lo hi vddb 0            bias
Xb2     en ib2 vp2 vk2 hi lo lo lo lo lo lo lo hi vddb 0            bias
Xb3     en ib3 vp3 vk3 hi lo lo lo lo lo lo lo hi vddb 0            bias
Xb4     en ib4 vp4 vk4 hi lo lo lo lo lo lo lo hi vddb 0            bias
Xc0     mu mub md mdb q2 q1 q0 ib0 vc0 enc vddt 0                   cp
Xc1     mu mub md mdb q2 q1 q0 ib1 vc1 enc vddt 0                   cp
Xc2     mu mub md mdb q2 q1 q0 ib2 vc2 enc vddt 0                   cp
Xc3     mu mub md mdb q2 q1 q0 ib3 vc3 enc vddt 0                   cp
Xc4     mu mub md mdb q2 q1 q0 ib4 vc4 enc vddt 0                   cp
Cvp0    vp0     0       {cwire}
Cvp1    vp1     0       {cwire}
Cvp2    vp2     0       {cwire}
Cvp3    vp3     0       {cwire}
Cvp4    vp4     0       {cwire}
Cvk0    vk0     0       {cwire}
Cvk1    vk1     0       {cwire}
Cvk2    vk2     0       {cwire}
Cvk3    vk3     0       {cwire}
Cvk4    vk4     0       {cwire}

.control
setplot const
let vctrl_v = vector(5)
let vctrl_v[0] = 0.200
let vctrl_v[1] = 0.275
let vctrl_v[2] = 0.350
let vctrl_v[3] = 0.425
let vctrl_v[4] = 0.500
let idn = -1*unitvec(40)
let iup = -1*unitvec(40)
let ok = 1
let runs = 0
let overlap_ps = -1
let spo_ps = -1
let mismatch_pct = -1
let mismatch_code = -1
let mismatch_vctrl_v = -1
let trim_ratio = -1
let trim_step_max_pct = -1
let trim_step_min_pct = -1
let icp_flat_pct = -1
let power_mw = -1
let off_ua = -1

* ==========================================================================================
* Overlap, static phase offset and power over reference cycles 2 to 5
* ==========================================================================================
tran 2p 18n 0 2p
let vdl  = v(vdd)[0]
let tr   = 1/300e6
let tendl = time[length(time)-1]
let t1 = 1n + 2*tr
let t2 = 1n + 5*tr
let v50 = 0.5*vdl
let ur = 0
let uf = 0
let dr = 0
let df = 0
let inet = 1
let isup = 1
meas tran ur when v(up)=$&v50 rise=1 td=$&t1
meas tran uf when v(up)=$&v50 fall=1 td=$&t1
meas tran dr when v(dn)=$&v50 rise=1 td=$&t1
meas tran df when v(dn)=$&v50 fall=1 td=$&t1
meas tran inet avg i(vpump) from=$&t1 to=$&t2
meas tran isup avg i(vsup) from=$&t1 to=$&t2
set pl = $curplot
setplot const
let vd = {$pl}.vdl
let tend = {$pl}.tendl
let u_r = {$pl}.ur
let u_f = {$pl}.uf
let d_r = {$pl}.dr
let d_f = {$pl}.df
let i_net = {$pl}.inet
let i_sup = {$pl}.isup
let tref_s = {$pl}.tr
destroy $pl

* ==========================================================================================
* Trim table
* ==========================================================================================
* Entry 8*j + k holds code k at vctrl_v[j].
let k = 0
while k < 8
  alter vq2 dc = floor(k/4)*vd
  alter vq1 dc = (floor(k/2) - 2*floor(k/4))*vd
  alter vq0 dc = (k - 2*floor(k/2))*vd
  tran 1p 5n 0 2p
  let te = time[length(time)-1]
  let n0 = 0
  let n1 = 0
  let n2 = 0
  let n3 = 0
  let n4 = 0
  let d0 = 0
  let d1 = 0
  let d2 = 0
  let d3 = 0
  let d4 = 0
  meas tran n0 avg i(vc0) from=3.2n to=3.75n
  meas tran n1 avg i(vc1) from=3.2n to=3.75n
  meas tran n2 avg i(vc2) from=3.2n to=3.75n
  meas tran n3 avg i(vc3) from=3.2n to=3.75n
  meas tran n4 avg i(vc4) from=3.2n to=3.75n
  meas tran d0 avg i(vc0) from=4.35n to=4.58n
  meas tran d1 avg i(vc1) from=4.35n to=4.58n
  meas tran d2 avg i(vc2) from=4.35n to=4.58n
  meas tran d3 avg i(vc3) from=4.35n to=4.58n
  meas tran d4 avg i(vc4) from=4.35n to=4.58n
  set pl = $curplot
  setplot const
  let tee = {$pl}.te
  if tee > 4.999n
    let runs = runs + 1
  end
  let na = vector(5)
  let da = vector(5)
  let na[0] = {$pl}.n0
  let na[1] = {$pl}.n1
  let na[2] = {$pl}.n2
  let na[3] = {$pl}.n3
  let na[4] = {$pl}.n4
  let da[0] = {$pl}.d0
  let da[1] = {$pl}.d1
  let da[2] = {$pl}.d2
  let da[3] = {$pl}.d3
  let da[4] = {$pl}.d4
  destroy $pl
  let j = 0
  while j < 5
    if da[j] >= 0
      let ok = 0
    end
    let idn[8*j+k] = -da[j]*1e6
    let iup[8*j+k] = (na[j]-da[j])*1e6
    let j = j + 1
  end
  let k = k + 1
end

* ==========================================================================================
* Pump disabled
* ==========================================================================================
* The table copies' pumps are disabled at the largest code with their bias blocks on, and
* both switches still close onto vctrl.
alter venc dc = 0
tran 1p 5n 0 2p
let teo = time[length(time)-1]
let no = 1
let dof = 1
meas tran no avg i(vc2) from=3.2n to=3.75n
meas tran dof avg i(vc2) from=4.35n to=4.58n
set pl = $curplot
setplot const
let te_off = {$pl}.teo
let i_on_both = {$pl}.no
let i_on_dn = {$pl}.dof
destroy $pl

* ==========================================================================================
* Figures
* ==========================================================================================
if tend > 17.99n
  if u_r > 0
    if u_f > u_r
      if d_r > 0
        if d_f > d_r
          let lo = u_r
          if d_r > u_r
            let lo = d_r
          end
          let hi = u_f
          if d_f < u_f
            let hi = d_f
          end
          let overlap_ps = (hi - lo)*1e12
        end
      end
    end
  end
  if i_sup < 0
    let power_mw = -i_sup*vd*1e3
  end
end
if te_off > 4.999n
  let off_ua = abs(i_on_both)*1e6
  if abs(i_on_dn)*1e6 > off_ua
    let off_ua = abs(i_on_dn)*1e6
  end
end
if runs = 8
  if ok > 0
    let spo_ps = -i_net*tref_s/(idn[20]*1e-6)*1e12
    let mm = abs(iup - idn)/idn*100
    let mismatch_pct = vecmax(mm)
    let ii = 0
    while ii < 40
      if mm[ii] = mismatch_pct
        let mismatch_code = ii - 8*floor(ii/8)
        let mismatch_vctrl_v = vctrl_v[floor(ii/8)]
      end
      let ii = ii + 1
    end
    let icp = (iup + idn)/2
    let trim_ratio = 100
    let trim_step_max_pct = 0
    let trim_step_min_pct = 100
    let icp_flat_pct = 0
    let j = 0
    while j < 5
      let r = icp[8*j+7]/icp[8*j]
      if r < trim_ratio
        let trim_ratio = r
      end
      let k = 0
      while k < 7
        let st = (icp[8*j+k+1]/icp[8*j+k] - 1)*100
        if st > trim_step_max_pct
          let trim_step_max_pct = st
        end
        if st < trim_step_min_pct
          let trim_step_min_pct = st
        end
        let k = k + 1
      end
      let k = 0
      while k < 8
        let fl = abs(icp[8*j+k]/icp[16+k] - 1)*100
        if fl > icp_flat_pct
          let icp_flat_pct = fl
        end
        let k = k + 1
      end
      let j = j + 1
    end
    let k = 0
    while k < 8
      let u = iup[16+k]
      let d = idn[16+k]
      echo "up_ua_code$&k = $&u"
      echo "dn_ua_code$&k = $&d"
      let k = k + 1
    end
    let j = 0
    while j < 5
      let k = 0
      while k < 8
        let u = iup[8*j+k]
        let d = idn[8*j+k]
        let m = (u - d)/d*100
        let vv = vctrl_v[j]
        echo "table vctrl $&vv code $&k up $&u dn $&d mismatch_pct $&m"
        let k = k + 1
      end
      let j = j + 1
    end
  end
end
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_code = $&mismatch_code"
echo "mismatch_vctrl_v = $&mismatch_vctrl_v"
echo "trim_ratio = $&trim_ratio"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "icp_flat_pct = $&icp_flat_pct"
echo "overlap_ps = $&overlap_ps"
echo "power_mw = $&power_mw"
echo "spo_ps = $&spo_ps"
echo "off_ua = $&off_ua"
.endc
.end
