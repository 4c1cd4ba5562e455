kayspreadsynth closed loop on transistors
* ------------------------------------------------------------------------------------------------
* loop.sp : closed loop from preset codes with a phase error
* ------------------------------------------------------------------------------------------------

.include $ROOT/analog/pll.sp

* ================================================================================================
* Run length and presets
* ================================================================================================
* The loop is released at trel and runs for cycles reference periods after it.
.param tref    = {10n/3}
.param trel    = {10*tref}
.param cycles  = 150
.csparam tstop = {trel + (cycles + 1)*tref}

* Lock voltage of the preset band at each corner, from the ring bench
.param vlock   = 0.35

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
* 25 ps edges through 200 ohm, the output impedance of a clock buffer.
Vref    ref_src    0  PULSE(0 {vdd} {tref/2} 25p 25p {tref/2-25p} {tref})
Rref    ref_src    ref  200

* ================================================================================================
* PLL and its load
* ================================================================================================
Xpll    ref clk_out div cnt vctrl
+       band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0 pchg
+       vsel4 vsel3 vsel2 vsel1 vsel0
+       en_bias en_vco en_buf en_presc presc_rst en_cp en_pfd en_drv
+       vdd_pfd vdd_cp vdd_vco vdd_buf vdd_presc vdd_bias vdd_drv 0    pll
Cphy    clk_out    0  20f

* ================================================================================================
* Logic through d_cosim
* ================================================================================================
Aclk    [ref div cnt] [d_ref d_div d_cnt]                               clk_adc
.model clk_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

Awr     [d_rst_n d_we d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]  wr_src
.model wr_src d_source(input_file="$ROOT/bench/loop_regs.txt")

* The first node of each vector is its most significant bit.
Actrl   [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_a3 d_a2 d_a1 d_a0 d_we d_cnt d_div d_ref
+        d_rst_n]
+       [d_band3 d_band2 d_band1 d_band0 d_trim2 d_trim1 d_trim0 d_mc d_cal d_csel1 d_csel0
+        d_pchg d_vsel4 d_vsel3 d_vsel2 d_vsel1 d_vsel0 d_en_bias d_en_vco d_en_buf d_en_presc
+        d_presc_rst d_en_cp d_en_pfd d_en_drv d_lock d_cal_fail]                ctrl_cosim
.model ctrl_cosim d_cosim(simulation="$ROOT/build/rtl/pll_ctrl_cosim.so" delay=20p)

Aout    [d_band3 d_band2 d_band1 d_band0 d_trim2 d_trim1 d_trim0 d_mc d_cal d_csel1 d_csel0
+        d_pchg d_vsel4 d_vsel3 d_vsel2 d_vsel1 d_vsel0 d_en_bias d_en_vco d_en_buf d_en_presc
+        d_presc_rst d_en_cp d_en_pfd d_en_drv d_lock d_cal_fail]
+       [band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0
+        pchg vsel4 vsel3 vsel2 vsel1 vsel0 en_bias en_vco en_buf en_presc
+        presc_rst en_cp en_pfd en_drv lock cal_fail]                           out_dac
.model out_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                         t_rise=10p t_fall=10p)

* ================================================================================================
* Start
* ================================================================================================
.ic v(vctrl)={vlock} v(xpll.xlpf.c1top)={vlock}

.options method=trap
.control
let t0 = 0
tran 4p $&tstop 0 4p uic
let steps = length(time)
echo "steps = $&steps"
let ptot = -(v(vdd_pfd)*i(vpfd) + v(vdd_cp)*i(vcp) + v(vdd_vco)*i(vvco) + v(vdd_buf)*i(vbuf) + v(vdd_presc)*i(vpresc) + v(vdd_bias)*i(vbias) + v(vdd_drv)*i(vdrv))
wrdata loop.dat v(ref) v(div) v(xpll.clk) ptot
.endc
.end
