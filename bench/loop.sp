* ------------------------------------------------------------------------------------------------
* loop.sp : settling run, behavioural ring and dividers around transistor pump
* ------------------------------------------------------------------------------------------------
* bench/loop_run.py writes the fit's parameters, pll_core and the logic ahead of this deck, with
* the reference phase step's edge kphase and delay dphase.

* ================================================================================================
* Supplies
* ================================================================================================
Vpfd    vdd_pfd    0  {vdd}
Vcp     vdd_cp     0  {vdd}
Vbias   vdd_bias   0  {vdd}
Vlogic  vdd_logic  0  {vdd}

* ================================================================================================
* Reference
* ================================================================================================
* 25 ps edges through 200 ohm, the output impedance of a clock buffer. The first source gives
* edges 0 to kphase - 1 and the second every edge from kphase on, dphase late, which is the
* reference phase step.
.param tedge = 25p
.csparam vhalf = {vdd/2}
Vref    ref_early  0          PULSE(0 {vdd} {tref/2 - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref}
+                             {kphase})
Vlate   ref_src    ref_early  PULSE(0 {vdd} {tref/2 - tedge/2 + kphase*tref + dphase} {tedge} {tedge}
+                             {tref/2 - tedge} {tref})
Rref    ref_src    ref        200

* ================================================================================================
* Detector, pump, filter and bias on transistors
* ================================================================================================
Xpll    ref clk_out div cnt vctrl
+       band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0 pchg
+       vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0
+       en_bias en_vco en_buf en_presc presc_rst en_cp en_pfd en_drv
+       vdd_pfd vdd_cp vdd_vco vdd_buf vdd_presc vdd_bias vdd_drv 0    pll_core

* gate loads of the behavioural blocks' controls, and of the cells' inputs against bridge edges
Cband3  band3      0  0.5f
Cband2  band2      0  0.5f
Cband1  band1      0  0.5f
Cband0  band0      0  0.5f
Ccal    cal        0  0.5f
Cenvco  en_vco     0  0.5f
Cenbuf  en_buf     0  0.5f
Cenpre  en_presc   0  0.5f
Cendrv  en_drv     0  0.5f
Cmc     mc         0  0.2f
Crst    presc_rst  0  0.5f
Cvctrl  vctrl      0  2f

* ================================================================================================
* Behavioural ring and prescaler
* ================================================================================================
* The ring's phase since the prescaler's release, in thousands of cycles, integrates the fitted
* f(vctrl) and is held at zero while presc_rst is high.
Cph     ph         0  1n
Bph     0          ph I = 1e-12*1e9*({fa0} + {fa1}*(v(vctrl) - 0.35) + {fa2}*(v(vctrl) - 0.35)^2
+                         + {fa3}*(v(vctrl) - 0.35)^3)*v(run) - 10*v(ph)*(1 - v(run))
* run follows presc_rst's cell output smoothly, as a clipped one would stop Newton on its corners
Brun    run        0  V = 0.5*(1 - tanh(20*(v(presc_rst)/{vdd} - 0.5)))

* div rises when the phase reaches rise, cfirst plus the moduli taken so far (16 for each cycle
* and 1 for each mc taken high, counted to 1023), and falls a cycle later at fall. smp rises six
* cycles after div, in the middle of the real prescaler's mc window, and the counts then move rise
* on by the modulus. fall follows 20 ps later, so neither step crosses the phase while div could
* be high.
Brise   rise       0  V = {cfirst} + 16*(v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3) + 16*v(k4)
+                         + 32*v(k5) + 64*v(k6) + 128*v(k7) + 256*v(k8) + 512*v(k9)) + v(n0)
+                         + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4) + 32*v(n5) + 64*v(n6)
+                         + 128*v(n7) + 256*v(n8) + 512*v(n9)
Bfall   fall       0  V = {cfirst} + 1 + 16*(v(kd0) + 2*v(kd1) + 4*v(kd2) + 8*v(kd3)
+                         + 16*v(kd4) + 32*v(kd5) + 64*v(kd6) + 128*v(kd7) + 256*v(kd8)
+                         + 512*v(kd9)) + v(nd0) + 2*v(nd1) + 4*v(nd2) + 8*v(nd3) + 16*v(nd4)
+                         + 32*v(nd5) + 64*v(nd6) + 128*v(nd7) + 256*v(nd8) + 512*v(nd9)
Bdiv    div_src    0  V = {vdd}*0.25*(1 + tanh({kappa}*(1000*v(ph) - v(rise))))
+                         *(1 + tanh({kappa}*(v(fall) - 1000*v(ph))))
Bsmp    smp        0  V = 0.5*(1 + tanh({kappa}*(1000*v(ph) - v(rise) - 6)))
* the prescaler's output stage into the detector and the logic
Rdiv    div_src    div  1k
Cdiv    div        0  1f

Adiv_in [presc_rst mc smp vdd_logic] [d_prst d_mcs d_smp d_one]  div_adc
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* Each div edge arms the count for one smp edge only. The counters are synchronous, so rise and
* fall move on in one monotonic step each and never cross the phase twice.
Aarm    d_div d_countd d_one NULL NULL d_arm d_narm  arm_latch
.model arm_latch d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+                          rise_delay=1p fall_delay=1p ic=0)
Acount1 [d_smp d_arm] d_count  smp_and
Acntend d_count d_countd  count_end
.model count_end d_buffer(rise_delay=3p fall_delay=3p input_load=1f)
Asmp17  [d_count d_mcs] d_smp17  smp_and
.model smp_and d_and(rise_delay=0.73p fall_delay=0.73p input_load=1f)
Ak0     d_one  d_count NULL d_prst d_k0 d_kb0  count_tff
Ak1     d_k0 d_count NULL d_prst d_k1 d_kb1  count_tff
Akt2    [d_k0 d_k1] d_kt2  carry_and
Ak2     d_kt2 d_count NULL d_prst d_k2 d_kb2  count_tff
Akt3    [d_kt2 d_k2] d_kt3  carry_and
Ak3     d_kt3 d_count NULL d_prst d_k3 d_kb3  count_tff
Akt4    [d_kt3 d_k3] d_kt4  carry_and
Ak4     d_kt4 d_count NULL d_prst d_k4 d_kb4  count_tff
Akt5    [d_kt4 d_k4] d_kt5  carry_and
Ak5     d_kt5 d_count NULL d_prst d_k5 d_kb5  count_tff
Akt6    [d_kt5 d_k5] d_kt6  carry_and
Ak6     d_kt6 d_count NULL d_prst d_k6 d_kb6  count_tff
Akt7    [d_kt6 d_k6] d_kt7  carry_and
Ak7     d_kt7 d_count NULL d_prst d_k7 d_kb7  count_tff
Akt8    [d_kt7 d_k7] d_kt8  carry_and
Ak8     d_kt8 d_count NULL d_prst d_k8 d_kb8  count_tff
Akt9    [d_kt8 d_k8] d_kt9  carry_and
Ak9     d_kt9 d_count NULL d_prst d_k9 d_kb9  count_tff
An0     d_one  d_smp17 NULL d_prst d_n0 d_nb0  count17_tff
An1     d_n0 d_smp17 NULL d_prst d_n1 d_nb1  count17_tff
Ant2    [d_n0 d_n1] d_nt2  carry_and
An2     d_nt2 d_smp17 NULL d_prst d_n2 d_nb2  count17_tff
Ant3    [d_nt2 d_n2] d_nt3  carry_and
An3     d_nt3 d_smp17 NULL d_prst d_n3 d_nb3  count17_tff
Ant4    [d_nt3 d_n3] d_nt4  carry_and
An4     d_nt4 d_smp17 NULL d_prst d_n4 d_nb4  count17_tff
Ant5    [d_nt4 d_n4] d_nt5  carry_and
An5     d_nt5 d_smp17 NULL d_prst d_n5 d_nb5  count17_tff
Ant6    [d_nt5 d_n5] d_nt6  carry_and
An6     d_nt6 d_smp17 NULL d_prst d_n6 d_nb6  count17_tff
Ant7    [d_nt6 d_n6] d_nt7  carry_and
An7     d_nt7 d_smp17 NULL d_prst d_n7 d_nb7  count17_tff
Ant8    [d_nt7 d_n7] d_nt8  carry_and
An8     d_nt8 d_smp17 NULL d_prst d_n8 d_nb8  count17_tff
Ant9    [d_nt8 d_n8] d_nt9  carry_and
An9     d_nt9 d_smp17 NULL d_prst d_n9 d_nb9  count17_tff
.model carry_and d_and(rise_delay=0.5p fall_delay=0.5p input_load=1f)
* Bridge ramps that start or end a rounding error apart stop ngspice (timestep too small), so
* the two counters, the lag and the ramps take delays that never add up to the same time.
.model count_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model count17_tff d_tff(clk_delay=1.37p set_delay=1p reset_delay=1p rise_delay=1.37p
+                        fall_delay=1.37p ic=0)
Acount  [d_k0 d_k1 d_k2 d_k3 d_k4 d_k5 d_k6 d_k7 d_k8 d_k9 d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7
+        d_n8 d_n9]
+       [k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9]  count_dac
Alag_k0  d_k0  d_kd0  count_lag
Alag_k1  d_k1  d_kd1  count_lag
Alag_k2  d_k2  d_kd2  count_lag
Alag_k3  d_k3  d_kd3  count_lag
Alag_k4  d_k4  d_kd4  count_lag
Alag_k5  d_k5  d_kd5  count_lag
Alag_k6  d_k6  d_kd6  count_lag
Alag_k7  d_k7  d_kd7  count_lag
Alag_k8  d_k8  d_kd8  count_lag
Alag_k9  d_k9  d_kd9  count_lag
Alag_n0  d_n0  d_nd0  count_lag
Alag_n1  d_n1  d_nd1  count_lag
Alag_n2  d_n2  d_nd2  count_lag
Alag_n3  d_n3  d_nd3  count_lag
Alag_n4  d_n4  d_nd4  count_lag
Alag_n5  d_n5  d_nd5  count_lag
Alag_n6  d_n6  d_nd6  count_lag
Alag_n7  d_n7  d_nd7  count_lag
Alag_n8  d_n8  d_nd8  count_lag
Alag_n9  d_n9  d_nd9  count_lag
.model count_lag d_buffer(rise_delay=20.31p fall_delay=20.31p input_load=1f)
Acountd [d_kd0 d_kd1 d_kd2 d_kd3 d_kd4 d_kd5 d_kd6 d_kd7 d_kd8 d_kd9 d_nd0 d_nd1 d_nd2 d_nd3
+        d_nd4 d_nd5 d_nd6 d_nd7 d_nd8 d_nd9]
+       [kd0 kd1 kd2 kd3 kd4 kd5 kd6 kd7 kd8 kd9 nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 nd8 nd9]  count_dac
.model count_dac dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=5.11p
+                          t_fall=5.11p)

* ================================================================================================
* Start
* ================================================================================================
.ic v(vctrl)={vstart} v(xpll.xlpf.c1t)={vstart} v(ph)=0
* rshunt gives the operating point a path at -40 C, where off devices leak too little. Without
* it the fast corner's operating point failed on a 3 uV change of the preset voltage.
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
meas tran c_cp  find v(en_cp)  at=$&tchk
meas tran c_pfd find v(en_pfd) at=$&tchk
meas tran c_bs  find v(en_bias) at=$&tchk
let bandv = 8*(c_b3 gt vh) + 4*(c_b2 gt vh) + 2*(c_b1 gt vh) + (c_b0 gt vh)
if bandv <> band
  echo "control band is $&bandv, the fit's band is $&band"
  let control_errors = control_errors + 1
end
if c_cal gt vh or c_pc gt vh or c_pfd lt vh or c_bs lt vh
  echo "control cal, pchg, en_pfd or en_bias wrong at the release"
  let control_errors = control_errors + 1
end
echo "control_errors = $&control_errors"
echo "en_cp_release = $&c_cp"

wrdata loop.dat v(ref) v(div) v(ph)
rusage time
.endc
