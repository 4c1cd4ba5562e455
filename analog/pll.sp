* ------------------------------------------------------------------------------------------------
* pll.sp : connects the PLL's analog blocks
* ------------------------------------------------------------------------------------------------

.subckt pll ref clk_out div cnt vctrl
+ band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0 pchg
+ vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0
+ en_bias en_vco en_buf en_presc presc_rst en_cp en_pfd en_drv
+ vdd_pfd vdd_cp vdd_vco vdd_buf vdd_presc vdd_bias vdd_drv vss

* ================================================================================================
* Loop
* ================================================================================================
xpfd    ref div up upb dn dnb en_pfd vdd_pfd vss                          pfd
xcp     up upb dn dnb trim2 trim1 trim0 ibias vctrl en_cp vdd_cp vss      cp
xlpf    vctrl vpre pchg vdd_cp vss                                        lpf
xvco    vctrl vcal cal band3 band2 band1 band0 en_vco ring vdd_vco vss    vco
xbuf    ring clk en_buf vdd_buf vss                                       buf
xpresc  clk mc en_presc presc_rst div cnt vdd_presc vss                   presc

* ================================================================================================
* Bias and output
* ================================================================================================
xbias   en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd_bias vss   bias
xdrv    clk clk_out en_drv vdd_drv vss                                    drv

* wire loads
Cup     up      vss  {cwire}
Cupb    upb     vss  {cwire}
Cdn     dn      vss  {cwire}
Cdnb    dnb     vss  {cwire}
Cibias  ibias   vss  {cwire}
Cvpre   vpre    vss  {cwire}
Cvcal   vcal    vss  {cwire}
Cring   ring    vss  {cwire}
Cclk    clk     vss  {cwire}
.ends pll
