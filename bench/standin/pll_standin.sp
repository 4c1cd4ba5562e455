* ------------------------------------------------------------------------------------------------
* standin/pll_standin.sp : loop of behavioural stand-ins for bring-up
* ------------------------------------------------------------------------------------------------
* Same ports as analog/pll.sp. Bench-only, never part of the IP. The divider divides the
* stand-in ring's phase by the mean ratio and ignores mc.

.subckt pll ref clk_out div cnt vctrl
+ band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0 pchg
+ vsel4 vsel3 vsel2 vsel1 vsel0
+ en_bias en_vco en_buf en_presc presc_rst en_cp en_pfd en_drv
+ vdd_pfd vdd_cp vdd_vco vdd_buf vdd_presc vdd_bias vdd_drv vss
xpc     ref div vctrl vdd_cp vss               pfdcp_standin
R1      vctrl c1top  {1.9k*rspread}
C1      c1top vss    {120p*cspread}
C2      vctrl vss    {6p*cspread}
xvco    vctrl clk ph vdd_vco vss               vco_standin
xdiv    ph div vdd_presc vss                   div_standin
Rout    clk clk_out  10
Rcnt    div cnt      1meg
.ends pll
