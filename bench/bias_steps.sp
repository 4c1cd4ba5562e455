* ------------------------------------------------------------------------------------------------
* bias_steps.sp : bias, detector, pump and filter for the tap steps
* ------------------------------------------------------------------------------------------------
* bench/bias_run.py writes the controls and the run after this deck.

* ================================================================================================
* Supplies
* ================================================================================================
Vpfd    vdd_pfd   0  {vdd}
Vcp     vdd_cp    0  {vdd}
Vbias   vdd_bias  0  {vdd}

* ================================================================================================
* Blocks
* ================================================================================================
* pll_core is analog/pll.sp without the ring, buffer, prescaler and driver.
Xcore   ref clk_out div cnt vctrl
+       band3 band2 band1 band0 trim2 trim1 trim0 mc cal csel1 csel0 pchg
+       vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0
+       en_bias en_vco en_buf en_presc presc_rst en_cp en_pfd en_drv
+       vdd_pfd vdd_cp vdd_vco vdd_buf vdd_presc vdd_bias vdd_drv 0    pll_core

* The ring's cal switches load vcal with about 10 fF of gate and junction.
Cgate   xcore.vcal 0  10f

* ports of the blocks left out
Rclk    clk_out    0  1k
Rcnt    cnt        0  1k
Rb3     band3      0  1k
Rb2     band2      0  1k
Rb1     band1      0  1k
Rb0     band0      0  1k
Rmc     mc         0  1k
Rcal    cal        0  1k
Renv    en_vco     0  1k
Renb    en_buf     0  1k
Renp    en_presc   0  1k
Rprst   presc_rst  0  1k
Rend    en_drv     0  1k
Rvco    vdd_vco    0  1k
Rbuf    vdd_buf    0  1k
Rpre    vdd_presc  0  1k
Rdrv    vdd_drv    0  1k

* ================================================================================================
* Start
* ================================================================================================
* rshunt gives every node 10 G to ground, without which trap stalls on the first code edge at
* some corners (timestep too small).
.options method=trap rshunt=1e10
