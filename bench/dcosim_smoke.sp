pll_ctrl d_cosim smoke deck
* ------------------------------------------------------------------------------------------
* dcosim_smoke.sp : pll_ctrl through d_cosim with clocks and writes
* ------------------------------------------------------------------------------------------

* ==========================================================================================
* supply and clocks
* ==========================================================================================
.param tref = {10n/3}
.param tdiv = {10n/3}

vsup  vdd     0    {vdd}
vref  ref_s   0    PULSE(0 {vdd} 1n   20p 20p {tref/2-20p} {tref})
rref  ref_s   ref  100
cref  ref     0    1f
vdiv  div_s   0    PULSE(0 {vdd} 2.2n 20p 20p {tdiv/2-20p} {tdiv})
rdiv  div_s   div  100
cdiv  div     0    1f

* ==========================================================================================
* clocks into the digital domain
* ==========================================================================================
aclk  [ref div] [d_ref d_div] clk_adc
.model clk_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ==========================================================================================
* register writes
* ==========================================================================================
awr   [d_rst_n d_cnt d_we d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] wr_src
.model wr_src d_source(input_file="$ROOT/tests/cases/dcosim_smoke_regs.txt")

* ==========================================================================================
* controller
* ==========================================================================================
* The first node of each vector is its most significant bit. The delay stands for a flop's
* clock to output time.
actrl [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_a3 d_a2 d_a1 d_a0 d_we d_cnt d_div d_ref
+      d_rst_n]
+     [d_band3 d_band2 d_band1 d_band0 d_trim2 d_trim1 d_trim0 d_mc d_cal d_csel1 d_csel0
+      d_pchg d_vsel4 d_vsel3 d_vsel2 d_vsel1 d_vsel0 d_en_bias d_en_vco d_en_buf d_en_presc
+      d_presc_rst d_en_cp d_en_pfd d_en_drv d_lock d_cal_fail] ctrl_cosim
.model ctrl_cosim d_cosim(simulation="$ROOT/build/rtl/pll_ctrl_cosim.so" delay=20p)

* ==========================================================================================
* controller outputs back to analog
* ==========================================================================================
aout  [d_band3 d_band2 d_band1 d_band0 d_trim2 d_trim1 d_trim0 d_mc d_cal d_csel1 d_csel0
+      d_pchg d_vsel4 d_vsel3 d_vsel2 d_vsel1 d_vsel0 d_en_bias d_en_vco d_en_buf d_en_presc
+      d_presc_rst d_en_cp d_en_pfd d_en_drv d_lock d_cal_fail]
+     [band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0
+      pchg vsel4 vsel3 vsel2 vsel1 vsel0 en_bias en_vco en_buf en_presc
+      presc_rst en_cp en_pfd en_drv lock cal_fail] out_dac
.model out_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                         t_rise=10p t_fall=10p)

* ==========================================================================================
* run
* ==========================================================================================
.options method=trap
.control
* The step is bounded at 1 ps because adc_bridge places an edge up to one step late.
tran 1p 200n 0 1p
let vh      = v(vdd)[0]/2
let tdiv    = 10n/3
let failed  = 0

* block controls after the writes
meas tran presc_rst_v find v(presc_rst) at=30n
meas tran en_vco_v    find v(en_vco)    at=30n
meas tran band_b3_v   find v(band3)     at=30n
if presc_rst_v > vh | en_vco_v < vh | band_b3_v < vh
  echo "controls wrong after the writes"
  let failed = failed + 1
end

* delay from div's rising edge to mc at the analog side
let tmc = -1
meas tran tmc when v(mc)=$&vh rise=1
let tfrom = tmc - 300p
let tdr = -1
meas tran tdr when v(div)=$&vh rise=1 from=$&tfrom
let tmf = -1
meas tran tmf when v(mc)=$&vh fall=1 from=$&tmc
let tfrom = tmf - 300p
let tdf = -1
meas tran tdf when v(div)=$&vh rise=1 from=$&tfrom
if tmc < 0 | tdr < 0 | tmf < 0 | tdf < 0
  echo "mc never toggled"
  let failed = failed + 1
end
let mc_rise_delay_ps = (tmc - tdr)*1e12
let mc_fall_delay_ps = (tmf - tdf)*1e12

* share of divide-by-17 cycles over twelve div cycles, three windows
* mc settles within 30 ps of div's edge, so a window from edge to edge holds twelve whole
* values and its mean over vdd is the share.
let starts = vector(3)
let starts[0] = 40n
let starts[1] = 95n
let starts[2] = 155n
let ones = vector(3)
let w = 0
while w < 3
  let tfrom = starts[w]
  let tw0 = -1
  meas tran tw0 when v(div)=$&vh rise=1 from=$&tfrom
  if tw0 < 0
    echo "div edge missing"
    let failed = failed + 1
    break
  end
  let tw1 = tw0 + 12*tdiv
  let mc_mean = -1
  meas tran mc_mean avg v(mc) from=$&tw0 to=$&tw1
  let ones[w] = 12*mc_mean/v(vdd)[0]
  let w = w + 1
end
let ones_frac  = ones[0]
let ones_int17 = ones[1]
let ones_int16 = ones[2]

echo "mc_rise_delay_ps = $&mc_rise_delay_ps"
echo "mc_fall_delay_ps = $&mc_fall_delay_ps"
echo "mc_ones_frac_of_12 = $&ones_frac"
echo "mc_ones_int17_of_12 = $&ones_int17"
echo "mc_ones_int16_of_12 = $&ones_int16"
if abs(ones_frac - 8) > 0.01 | abs(ones_int17 - 12) > 0.01 | abs(ones_int16) > 0.01
  let failed = failed + 1
end
echo "failures = $&failed"
.endc
.end
