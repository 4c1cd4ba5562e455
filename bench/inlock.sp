* ------------------------------------------------------------------------------------------------
* inlock.sp : whole loop on transistors from a preset filter voltage
* ------------------------------------------------------------------------------------------------
* bench/loop_run.py writes the fit's parameters and the logic ahead of this deck. The in-lock
* run starts at the fitted lock voltage, the whole-loop settling run 11 mV below it.

* ================================================================================================
* Supplies
* ================================================================================================
Vpfd    vdd_pfd    0  {vdd}
Vcp     vdd_cp     0  {vdd}
Vvco    vdd_vco    0  {vdd}
Vbuf    vdd_buf    0  {vdd}
Vpresc  vdd_presc  0  {vdd}
Vbias   vdd_bias   0  {vdd}
Vdrv    vdd_drv    0  {vdd}
Vlogic  vdd_logic  0  {vdd}

* ================================================================================================
* Reference
* ================================================================================================
* 25 ps edges through 200 ohm, the output impedance of a clock buffer
.param tedge = 25p
.csparam vhalf = {vdd/2}
Vref    ref_src    0  PULSE(0 {vdd} {tref/2 - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
Rref    ref_src    ref  200

* ================================================================================================
* PLL and its loads
* ================================================================================================
Xpll    ref clk_out div cnt vctrl
+       band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0 pchg
+       vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0
+       en_bias en_vco en_buf en_presc presc_rst en_cp en_pfd en_drv
+       vdd_pfd vdd_cp vdd_vco vdd_buf vdd_presc vdd_bias vdd_drv 0    pll
Cphy    clk_out    0  20f

* logic inputs and their routing
Cdivin  div        0  1f
Ccntin  cnt        0  2f

* ================================================================================================
* Start
* ================================================================================================
* rshunt gives the operating point a path at -40 C, where off devices leak too little. At
* 1e10 the operating point failed at ff with the filter preset to 0.3535 V.
.ic v(vctrl)={vstart} v(xpll.xlpf.c1t)={vstart}
.options method=trap rshunt=1e9
.control
* pauses every tprogress of simulated time, each noted in progress.txt for the runner
if tprogress > 0
  let tnext = tprogress
  stop when time > $&tnext
end
tran $&tmax $&tstop 0 $&tmax
if tprogress > 0
  while tnext < tstop
    let tnow = time[length(time) - 1]
    echo $&tnow >> progress.txt
    delete all
    let tnext = tnext + tprogress
    if tnext < tstop
      stop when time > $&tnext
    end
    resume
  end
end
let tran_end = time[length(time) - 1]
let steps    = length(time)
echo "tran_end = $&tran_end"
echo "steps = $&steps"

* block controls just before the release
let vh   = vhalf
let tchk = trel - 10p
let control_errors = 0
meas tran vrel find v(vctrl) at=$&tchk
echo "vctrl_release = $&vrel"
meas tran c_b3  find v(band3)  at=$&tchk
meas tran c_b2  find v(band2)  at=$&tchk
meas tran c_b1  find v(band1)  at=$&tchk
meas tran c_b0  find v(band0)  at=$&tchk
meas tran c_cal find v(cal)    at=$&tchk
meas tran c_pc  find v(pchg)   at=$&tchk
meas tran c_pfd find v(en_pfd) at=$&tchk
meas tran c_bs  find v(en_bias) at=$&tchk
meas tran c_vco find v(en_vco) at=$&tchk
meas tran c_pre find v(en_presc) at=$&tchk
let bandv = 8*(c_b3 gt vh) + 4*(c_b2 gt vh) + 2*(c_b1 gt vh) + (c_b0 gt vh)
if bandv <> band
  echo "control band is $&bandv, the fit's band is $&band"
  let control_errors = control_errors + 1
end
if c_cal gt vh or c_pc gt vh or c_pfd lt vh or c_bs lt vh or c_vco lt vh or c_pre lt vh
  echo "control cal, pchg or an enable wrong at the release"
  let control_errors = control_errors + 1
end
echo "control_errors = $&control_errors"

.endc

.include $ROOT/bench/inlock_preset.inc

.control

* supply power of the analog blocks
let ptot = -(v(vdd_pfd)*i(vpfd) + v(vdd_cp)*i(vcp) + v(vdd_vco)*i(vvco) + v(vdd_buf)*i(vbuf) + v(vdd_presc)*i(vpresc) + v(vdd_bias)*i(vbias) + v(vdd_drv)*i(vdrv))
wrdata inlock.dat v(ref) v(div) v(xpll.clk) v(mc) v(vctrl) v(xpll.xlpf.c1t) ptot
wrdata settle.dat v(ref) v(div) v(xpll.clk)
wrdata release.dat v(presc_rst) v(xpll.up) v(xpll.dn) v(xpll.xpresc.h) v(xpll.xcp.vbp) v(xpll.ibias)
rusage time
.endc
