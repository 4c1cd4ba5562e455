bias bench
* ------------------------------------------------------------------------------------------
* bias.sp : unit current, tap levels, settling and power
* ------------------------------------------------------------------------------------------
.options method=trap

* ==========================================================================================
* Supplies and controls
* ==========================================================================================
* en rises at 1 ns and falls at 800 ns. csel steps low, high, low, mid at 0, 40, 70 and
* 100 ns. The code steps 0, 31, 0, 15 at 0, 200, 400 and 600 ns.
Vsup    vdd     0       {vdd}
Vbias   vddb    0       {vdd}
Ven     en      0       PWL(0 0 1n 0 1.02n {vdd} 800n {vdd} 800.02n 0)
Vc1     csel1   0       PWL(0 0 40n 0 40.05n {vdd} 70n {vdd} 70.05n 0)
Vc0     csel0   0       PWL(0 0 100n 0 100.05n {vdd})
Vs4     vsel4   0       PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0)
Vs3     vsel3   0       PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd})
Vs2     vsel2   0       PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd})
Vs1     vsel1   0       PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd})
Vs0     vsel0   0       PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd})

* ==========================================================================================
* Device under test and its loads
* ==========================================================================================
Vlsb1   vlsb1   0       0
Vlsb0   vlsb0   0       0
Xbias   en ibias vpre vcal vsel4 vsel3 vsel2 vsel1 vsel0 vlsb1 vlsb0 csel1 csel0 vddb 0   bias

* pump input diode
Vim     ibias   ib      0
Ncp     ib      ib      0       0       nmos_lvt    nfin=4
* filter C1 through the precharge switch
Rsw     vpre    c1      100
C1      c1      0       144p
* ring starving gates with their switch
Cgate   vcal    0       10f

.control
* 10 ps steps, since coarser steps can stall ngspice on the en edge at -40 C
tran 0.1n 900n 0 10p
let vd = v(vdd)[0]
let tend = time[length(time)-1]
let iunit_ua = -1
let vpre0_v = -1
let vpre15_v = -1
let vpre31_v = -1
let vcal_lo_v = -1
let vcal_mid_v = -1
let vcal_hi_v = -1
let vcal_settle_ns = -1
let vpre_settle_ns = -1
let power_mw = -1
let ioff_ua = -1

* static figures, each preset so that a failed measure is seen
let iu = 0
let vp0 = 0
let vp15 = 0
let vp31 = 0
let vclo = 0
let vchi = 0
let vcmid = 0
let isup = 0
let ioff = 1
meas tran iu    avg i(vim)   from=700n to=790n
meas tran vp0   avg v(c1)    from=190n to=199n
meas tran vp31  avg v(c1)    from=390n to=399n
meas tran vp15  avg v(c1)    from=790n to=799n
meas tran vclo  avg v(vcal)  from=30n  to=39n
meas tran vchi  avg v(vcal)  from=60n  to=69n
meas tran vcmid avg v(vcal)  from=130n to=139n
meas tran isup  avg i(vbias) from=750n to=799n
meas tran ioff  avg i(vbias) from=880n to=899n

* settling, last exit from the band around the final value
let ca_f = 0
meas tran ca_f avg v(vcal) from=60n to=69n
let ca_e = abs(v(vcal) - ca_f)
let ca_a = 0
meas tran ca_a when ca_e=3m fall=last from=40n to=69n
let ca_t = -1
if ca_a > 40n
  let ca_t = (ca_a - 40n)*1e9
end
let cb_f = 0
meas tran cb_f avg v(vcal) from=90n to=99n
let cb_e = abs(v(vcal) - cb_f)
let cb_a = 0
meas tran cb_a when cb_e=3m fall=last from=70n to=99n
let cb_t = -1
if cb_a > 70n
  let cb_t = (cb_a - 70n)*1e9
end
let cc_f = 0
meas tran cc_f avg v(vcal) from=130n to=139n
let cc_e = abs(v(vcal) - cc_f)
let cc_a = 0
meas tran cc_a when cc_e=3m fall=last from=100n to=139n
let cc_t = -1
if cc_a > 100n
  let cc_t = (cc_a - 100n)*1e9
end
let pu_f = 0
meas tran pu_f avg v(c1) from=390n to=399n
let pu_e = abs(v(c1) - pu_f)
let pu_a = 0
meas tran pu_a when pu_e=1m fall=last from=200n to=399n
let pu_t = -1
if pu_a > 200n
  let pu_t = (pu_a - 200n)*1e9
end
let pd_f = 0
meas tran pd_f avg v(c1) from=590n to=599n
let pd_e = abs(v(c1) - pd_f)
let pd_a = 0
meas tran pd_a when pd_e=1m fall=last from=400n to=599n
let pd_t = -1
if pd_a > 400n
  let pd_t = (pd_a - 400n)*1e9
end

if tend > 899n
  if iu > 0
    let iunit_ua = iu*1e6
  end
  if vp0 > 0
    let vpre0_v = vp0
  end
  if vp15 > 0
    let vpre15_v = vp15
  end
  if vp31 > 0
    let vpre31_v = vp31
  end
  if vclo > 0
    let vcal_lo_v = vclo
  end
  if vcmid > 0
    let vcal_mid_v = vcmid
  end
  if vchi > 0
    let vcal_hi_v = vchi
  end
  if isup < 0
    let power_mw = -isup*vd*1e3
  end
  if ioff < 1
    let ioff_ua = -ioff*1e6
  end
  if ca_t > 0
    if cb_t > 0
      if cc_t > 0
        let vcal_settle_ns = ca_t
        if cb_t > vcal_settle_ns
          let vcal_settle_ns = cb_t
        end
        if cc_t > vcal_settle_ns
          let vcal_settle_ns = cc_t
        end
      end
    end
  end
  if pu_t > 0
    if pd_t > 0
      let vpre_settle_ns = pu_t
      if pd_t > vpre_settle_ns
        let vpre_settle_ns = pd_t
      end
    end
  end
end
echo "iunit_ua = $&iunit_ua"
echo "vpre_code0_v = $&vpre0_v"
echo "vpre_code15_v = $&vpre15_v"
echo "vpre_code31_v = $&vpre31_v"
echo "vcal_lo_v = $&vcal_lo_v"
echo "vcal_mid_v = $&vcal_mid_v"
echo "vcal_hi_v = $&vcal_hi_v"
echo "vcal_settle_ns = $&vcal_settle_ns"
echo "vpre_settle_ns = $&vpre_settle_ns"
echo "power_mw = $&power_mw"
echo "ioff_ua = $&ioff_ua"
.endc
.end
