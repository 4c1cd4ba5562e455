* ------------------------------------------------------------------------------------------------
* char_pchg.sp : precharge of C1 and vctrl to the mid tap
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist.

* The sequencer holds the filter at the mid tap until the last 22-cycle precharge, which so
* starts within about 0.1 V of its tap. Two filters start 0.1 V below tap 64 and precharge from
* 0.5 ns. vctrl sees only about 0.4 of C1's residual through R, so both nodes are read. The
* first filter, with the idle pump on vctrl, hangs on the bias block, whose tap sags and rings
* for about 80 ns as the switches draw on it. It gives both nodes' distance from the settled
* tap after 73.3 ns, the 22-cycle precharge, which must stay within half a tap LSB. The second
* hangs on a source set to the tap's operating point, as in the model, and its residuals every
* 5 ns give both switches. Its residuals are taken less each node's own offset at 200 ns.

* ================================================================================================
* Solver and supply
* ================================================================================================
* Steps of up to 200 ps give the time constant within 0.03 % of 50 ps steps at every corner.
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}

* ================================================================================================
* Controls
* ================================================================================================
* Every logic input is driven through 2 kohm and 2 fF, a standard cell's output. pchg rises
* at 0.5 ns.
Ven_bias  en_bias_s   0           {vdd}
Ren_bias  en_bias_s   en_bias     2k
Cen_bias  en_bias     0           2f
Vvsel6    vsel6_s     0           {vdd}
Rvsel6    vsel6_s     vsel6       2k
Cvsel6    vsel6       0           2f
Vvsel5    vsel5_s     0           0
Rvsel5    vsel5_s     vsel5       2k
Cvsel5    vsel5       0           2f
Vvsel4    vsel4_s     0           0
Rvsel4    vsel4_s     vsel4       2k
Cvsel4    vsel4       0           2f
Vvsel3    vsel3_s     0           0
Rvsel3    vsel3_s     vsel3       2k
Cvsel3    vsel3       0           2f
Vvsel2    vsel2_s     0           0
Rvsel2    vsel2_s     vsel2       2k
Cvsel2    vsel2       0           2f
Vvsel1    vsel1_s     0           0
Rvsel1    vsel1_s     vsel1       2k
Cvsel1    vsel1       0           2f
Vvsel0    vsel0_s     0           0
Rvsel0    vsel0_s     vsel0       2k
Cvsel0    vsel0       0           2f
Vcsel1    csel1_s     0           0
Rcsel1    csel1_s     csel1       2k
Ccsel1    csel1       0           2f
Vcsel0    csel0_s     0           {vdd}
Rcsel0    csel0_s     csel0       2k
Ccsel0    csel0       0           2f
Vpchg     pchg_s      0  PWL(0          0       0.5e-9     0       5.2e-10    {vdd})
Rpchg     pchg_s      pchg        2k
Cpchg     pchg        0           2f
Ven_cp    en_cp_s     0           0
Ren_cp    en_cp_s     en_cp       2k
Cen_cp    en_cp       0           2f
Vup       up_s        0           0
Rup       up_s        up          2k
Cup       up          0           2f
Vupb      upb_s       0           {vdd}
Rupb      upb_s       upb         2k
Cupb      upb         0           2f
Vdn       dn_s        0           0
Rdn       dn_s        dn          2k
Cdn       dn          0           2f
Vdnb      dnb_s       0           {vdd}
Rdnb      dnb_s       dnb         2k
Cdnb      dnb         0           2f
Vtrim2    trim2_s     0           {vdd}
Rtrim2    trim2_s     trim2       2k
Ctrim2    trim2       0           2f
Vtrim1    trim1_s     0           0
Rtrim1    trim1_s     trim1       2k
Ctrim1    trim1       0           2f
Vtrim0    trim0_s     0           0
Rtrim0    trim0_s     trim0       2k
Ctrim0    trim0       0           2f

* ================================================================================================
* Filter on the bias block
* ================================================================================================
Xbias     en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias
Xcp       up upb dn dnb trim2 trim1 trim0 ibias vctrl en_cp vdd 0 cp
Xlpf      vctrl vpre pchg vdd 0 lpf
Cvcal     vcal        0           2f

* ================================================================================================
* Filter on a source at the tap
* ================================================================================================
* Vtap is set to the tap's operating point before the transient.
* Both filters start 0.1 V below tap 64.
Vtap      tap         0           0
Xlpft     tvctrl tap pchg vdd 0 lpf
.param vstart={vdd*(2 + 3*64/127)/7 - 0.1}
.ic v(vctrl)={vstart} v(xlpf.c1t)={vstart} v(tvctrl)={vstart} v(xlpft.c1t)={vstart}

.control
op
let vt = v(vpre)
alter vtap dc = $&vt
destroy all
tran 1p 200.5e-9 0 200p
if time[length(time)-1] lt 200.49e-9
  echo short_run
end
let e2 = v(tvctrl) - v(tap)
let e1 = v(xlpft.c1t) - v(tap)
meas tran o2 find e2 at=200.5e-9
meas tran o1 find e1 at=200.5e-9
meas tran v0 find v(tvctrl) at=0
meas tran vt0 find v(tap) at=0
let step = v0 - vt0
echo "meas: pchg_step $&step"
meas tran r2_5 find e2 at=5.5e-9
meas tran r1_5 find e1 at=5.5e-9
let d2 = r2_5 - o2
let d1 = r1_5 - o1
echo "meas: pchg_residual 5e-9 $&d2 $&d1"
meas tran r2_10 find e2 at=10.5e-9
meas tran r1_10 find e1 at=10.5e-9
let d2 = r2_10 - o2
let d1 = r1_10 - o1
echo "meas: pchg_residual 10e-9 $&d2 $&d1"
meas tran r2_15 find e2 at=15.5e-9
meas tran r1_15 find e1 at=15.5e-9
let d2 = r2_15 - o2
let d1 = r1_15 - o1
echo "meas: pchg_residual 15e-9 $&d2 $&d1"
meas tran r2_20 find e2 at=20.5e-9
meas tran r1_20 find e1 at=20.5e-9
let d2 = r2_20 - o2
let d1 = r1_20 - o1
echo "meas: pchg_residual 20e-9 $&d2 $&d1"
meas tran r2_25 find e2 at=25.5e-9
meas tran r1_25 find e1 at=25.5e-9
let d2 = r2_25 - o2
let d1 = r1_25 - o1
echo "meas: pchg_residual 25e-9 $&d2 $&d1"
meas tran r2_30 find e2 at=30.5e-9
meas tran r1_30 find e1 at=30.5e-9
let d2 = r2_30 - o2
let d1 = r1_30 - o1
echo "meas: pchg_residual 30e-9 $&d2 $&d1"
meas tran r2_35 find e2 at=35.5e-9
meas tran r1_35 find e1 at=35.5e-9
let d2 = r2_35 - o2
let d1 = r1_35 - o1
echo "meas: pchg_residual 35e-9 $&d2 $&d1"
meas tran r2_40 find e2 at=40.5e-9
meas tran r1_40 find e1 at=40.5e-9
let d2 = r2_40 - o2
let d1 = r1_40 - o1
echo "meas: pchg_residual 40e-9 $&d2 $&d1"
meas tran vfin find v(vpre) at=200.5e-9
meas tran n2 find v(vctrl) at=73.83e-9
meas tran n1 find v(xlpf.c1t) at=73.83e-9
let d2 = n2 - vfin
let d1 = n1 - vfin
echo "meas: pchg_end 73.33e-9 $&d2 $&d1"
echo deck_done
.endc
