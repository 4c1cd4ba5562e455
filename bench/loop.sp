kayspreadsynth closed loop on transistors
* ------------------------------------------------------------------------------------------------
* loop.sp : closed loop from preset codes with a phase error
* ------------------------------------------------------------------------------------------------

.include $ROOT/analog/pll.sp

* ================================================================================================
* Run length and presets
* ================================================================================================
* The prescaler is released on reference edge 9 (trel), with the detector and pump already on,
* and the loop runs for cycles reference periods after it. The prescaler's first div edge comes
* about 1.3 ring cycles after release, which sets the phase error of the first comparison.
.param tref    = {10n/3}
.param tedge   = 25p
.param trel    = {9.5*tref}
.param cycles  = 150
.param ncycle  = {cycles}
.csparam tstop = {trel + (ncycle + 1)*tref}
.csparam vmid  = {vdd/2}
.csparam tvend = {trel + (ncycle - 11)*tref}

* Lock voltage of the preset band at each corner, from open-loop runs of this deck with the
* pump off. The corners differ in their R and C spread, which picks the preset. The fast corner
* steps at 3 ps, because its sharper clock edges stop trap at 4 ps when the ring starts.
.param vlock   = {rspread > 1.1 ? 0.3976 : (rspread < 0.9 ? 0.3736 : 0.3725)}
.csparam tmax  = {rspread < 0.9 ? 3p : 4p}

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
Vref    ref_src    0  PULSE(0 {vdd} {tref/2} {tedge} {tedge} {tref/2-tedge} {tref})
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

* logic inputs and their routing
Cdivin  div        0  1f
Ccntin  cnt        0  2f

* ================================================================================================
* Logic through d_cosim
* ================================================================================================
Aclk    [ref div cnt] [d_ref d_div d_cnt]                               clk_adc
.model clk_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

Awr     [d_rst_n d_we d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]  wr_src
.if (rspread > 1.1)
.model wr_src d_source(input_file="$ROOT/bench/loop_regs_ss.txt")
.elseif (rspread < 0.9)
.model wr_src d_source(input_file="$ROOT/bench/loop_regs_ff.txt")
.else
.model wr_src d_source(input_file="$ROOT/bench/loop_regs_tt.txt")
.endif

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
.ic v(vctrl)={vlock} v(xpll.xlpf.c1t)={vlock}

* rshunt gives the operating point a path at -40 C, where off devices leak too little
.options method=trap rshunt=1e10
.control
tran $&tmax $&tstop 0 $&tmax
let steps = length(time)
echo "steps = $&steps"
rusage time

* first comparison, reference edge 9 against the first div edge
let tref   = 10n/3
let trel   = 9.5*tref
meas tran tdiv1 when v(div)=$&vmid rise=1 from=$&trel
meas tran tref1 when v(ref)=$&vmid rise=10
let phase0_deg = (tdiv1 - tref1)*360/tref
echo "phase0_deg = $&phase0_deg"

* cnt runs while the prescaler's reset holds its 4/5 stage and divide-by-4
meas tran tcnt1 when v(cnt)=$&vmid rise=2  from=22n
meas tran tcnt2 when v(cnt)=$&vmid rise=12 from=22n
let cnt_in_reset_ghz = 10/(tcnt2 - tcnt1)/1e9
echo "cnt_in_reset_ghz = $&cnt_in_reset_ghz"

* supply power of the analog blocks
let ptot = -(v(vdd_pfd)*i(vpfd) + v(vdd_cp)*i(vcp) + v(vdd_vco)*i(vvco) + v(vdd_buf)*i(vbuf) + v(vdd_presc)*i(vpresc) + v(vdd_bias)*i(vbias) + v(vdd_drv)*i(vdrv))
wrdata loop.dat v(ref) v(div) v(xpll.clk) ptot
meas tran vctrl_end avg v(vctrl) from=$&tvend to=$&tstop
echo "vctrl_end_v = $&vctrl_end"
.endc
.end
