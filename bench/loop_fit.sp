* ------------------------------------------------------------------------------------------------
* loop_fit.sp : open-loop ring frequency for the loop benches' fit
* ------------------------------------------------------------------------------------------------
* bench/loop_run.py writes band_fixed (-1 searches), ftarget and tmax_fit ahead of this deck.

* ================================================================================================
* Band and vctrl steps
* ================================================================================================
.param b0 = 0  b1 = 0  b2 = 0  b3 = 1
.param vstep0 = 0.35  vstep1 = 0.35  vstep2 = 0.35  vstep3 = 0.35
.param vstep4 = 0.35  vstep5 = 0.35  vstep6 = 0.35
.param tstart = 8n  tstep = 2.2n  tedge = 5p
.csparam vhalf = {vdd/2}
.csparam tmax_fit = {tmax_fit}

* ================================================================================================
* Supplies
* ================================================================================================
Vvco    vdd_vco    0  {vdd}
Vbuf    vdd_buf    0  {vdd}
Vpresc  vdd_presc  0  {vdd}
Vdrv    vdd_drv    0  {vdd}
Vlogic  vdd_logic  0  {vdd}

* ================================================================================================
* Controls through the logic's output cells
* ================================================================================================
* Each control leaves an INVx1 as in the loop, fed with its complement. The ring's enable
* rises after 20 ps, so the ring starts from its held state.
Vnb3    nb3        0  {vdd*(1 - b3)}
Vnb2    nb2        0  {vdd*(1 - b2)}
Vnb1    nb1        0  {vdd*(1 - b1)}
Vnb0    nb0        0  {vdd*(1 - b0)}
Vnhi    nhi        0  0
Vnen    nen        0  PWL(0 {vdd} 20p {vdd} 40p 0)
Vnlo    nlo        0  {vdd}
Xcb3    0 vdd_logic nb3 band3      INVx1_ASAP7_75t_R
Xcb2    0 vdd_logic nb2 band2      INVx1_ASAP7_75t_R
Xcb1    0 vdd_logic nb1 band1      INVx1_ASAP7_75t_R
Xcb0    0 vdd_logic nb0 band0      INVx1_ASAP7_75t_R
Xccal   0 vdd_logic nlo cal        INVx1_ASAP7_75t_R
Xcvco   0 vdd_logic nen en_vco     INVx1_ASAP7_75t_R
Xcbuf   0 vdd_logic nhi en_buf     INVx1_ASAP7_75t_R
Xcpre   0 vdd_logic nhi en_presc   INVx1_ASAP7_75t_R
Xcrst   0 vdd_logic nlo presc_rst  INVx1_ASAP7_75t_R
Xcmc    0 vdd_logic nlo mc         INVx1_ASAP7_75t_R
Xcdrv   0 vdd_logic nhi en_drv     INVx1_ASAP7_75t_R

* the bias block's calibration tap, through its string's source resistance
Vcal    vcal_src   0  {vdd/2}
Rcal    vcal_src   vcal  {55k*rspread}

* vctrl steps, each held tstep after a start of tstart. The ring starts from zero, and at ff
* and -40 C it still ran 3 % slow at 0.20 V 3 ns after its enable, so the first step is read
* after 8 ns.
Vctrl   vctrl      0  PWL(0 {vstep0} {tstart + tstep} {vstep0}
+                     {tstart + tstep + tedge} {vstep1} {tstart + 2*tstep} {vstep1}
+                     {tstart + 2*tstep + tedge} {vstep2} {tstart + 3*tstep} {vstep2}
+                     {tstart + 3*tstep + tedge} {vstep3} {tstart + 4*tstep} {vstep3}
+                     {tstart + 4*tstep + tedge} {vstep4} {tstart + 5*tstep} {vstep4}
+                     {tstart + 5*tstep + tedge} {vstep5} {tstart + 6*tstep} {vstep5}
+                     {tstart + 6*tstep + tedge} {vstep6})

* ================================================================================================
* Ring with its loop neighbours
* ================================================================================================
xvco    vctrl vcal cal band3 band2 band1 band0 en_vco ring vdd_vco 0      vco
xbuf    ring clk en_buf vdd_buf 0                                     buf
xpresc  clk mc en_presc presc_rst div cnt vdd_presc 0                 presc
xdrv    clk clk_out en_drv vdd_drv 0                                  drv
Cring   ring       0  {cwire}
Cclk    clk        0  {cwire}
Cphy    clk_out    0  20f
Cdivin  div        0  1f
Ccntin  cnt        0  2f

* Each run starts from zero with uic, as the held ring's operating point fails to converge at
* some corners and bands, with and without rshunt.
.options method=trap
.control
let vh     = vhalf
let failed = 0

* ------------------------------------------------------------------------------------------------
* Band nearest the target at the middle of the window
* ------------------------------------------------------------------------------------------------
* A successive approximation from the top bit finds the highest band at or under the target at
* 0.35 V, and the band above it is taken when it lies nearer. Each run is the start and one count.
let ftab = vector(16)*0 - 1
let band = band_fixed
if band < 0
  let band = 0
  let bit  = 8
  while bit >= 1
    let trial = band + bit
    let tb3 = floor(trial/8)
    let tb2 = floor(trial/4) - 2*floor(trial/8)
    let tb1 = floor(trial/2) - 2*floor(trial/4)
    let tb0 = trial - 2*floor(trial/2)
    alterparam b3 = $&tb3
    alterparam b2 = $&tb2
    alterparam b1 = $&tb1
    alterparam b0 = $&tb0
    alterparam tstep = 0.5n
    reset
    tran $&tmax_fit 5n 0 $&tmax_fit uic
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(clk)=$&vh rise=2 td=2.4n
    meas tran t2 when v(clk)=$&vh rise=6 td=2.4n
    if t1 > 0 and t2 > t1
      let ftab[trial] = 4/(t2 - t1)
      let ftry = ftab[trial]
      echo "fit_band_try $&trial $&ftry"
      if ftab[trial] <= ftarget
        let band = trial
      end
    else
      let failed = failed + 1
    end
    destroy all
    let bit = bit/2
  end
  if band < 15
    let above = band + 1
    if ftab[above] < 0
      let tb3 = floor(above/8)
      let tb2 = floor(above/4) - 2*floor(above/8)
      let tb1 = floor(above/2) - 2*floor(above/4)
      let tb0 = above - 2*floor(above/2)
      alterparam b3 = $&tb3
      alterparam b2 = $&tb2
      alterparam b1 = $&tb1
      alterparam b0 = $&tb0
      reset
      tran $&tmax_fit 5n 0 $&tmax_fit uic
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(clk)=$&vh rise=2 td=2.4n
      meas tran t2 when v(clk)=$&vh rise=6 td=2.4n
      if t1 > 0 and t2 > t1
        let ftab[above] = 4/(t2 - t1)
        let ftry = ftab[above]
        echo "fit_band_try $&above $&ftry"
      else
        let failed = failed + 1
      end
      destroy all
    end
    if ftab[band] < 0 or ftab[above] - ftarget < ftarget - ftab[band]
      let band = above
    end
  end
end

* ------------------------------------------------------------------------------------------------
* Frequency at seven vctrl steps in the chosen band
* ------------------------------------------------------------------------------------------------
let tb3 = floor(band/8)
let tb2 = floor(band/4) - 2*floor(band/8)
let tb1 = floor(band/2) - 2*floor(band/4)
let tb0 = band - 2*floor(band/2)
alterparam b3 = $&tb3
alterparam b2 = $&tb2
alterparam b1 = $&tb1
alterparam b0 = $&tb0
alterparam tstep = 2.2n
alterparam vstep0 = 0.20
alterparam vstep1 = 0.25
alterparam vstep2 = 0.30
alterparam vstep3 = 0.35
alterparam vstep4 = 0.40
alterparam vstep5 = 0.45
alterparam vstep6 = 0.50
reset
tran $&tmax_fit 23.5n 0 $&tmax_fit uic
echo "fit_band = $&band"
let k = 0
while k < 7
  let vk = 0.20 + 0.05*k
  let tdk = 8n + 2.2n*k + 0.3n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk)=$&vh rise=1 td=$&tdk
  meas tran t2 when v(clk)=$&vh rise=6 td=$&tdk
  if t1 > 0 and t2 > t1 and t2 < tdk + 1.9n
    let fk = 5/(t2 - t1)
    echo "fit_point $&vk $&fk"
  else
    let failed = failed + 1
  end
  let k = k + 1
end
let steps = length(time)
echo "fit_steps = $&steps"
echo "fit_failed = $&failed"
.endc
