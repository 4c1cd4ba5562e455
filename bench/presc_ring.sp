presc ring bench
* ------------------------------------------------------------------------------------------------
* presc_ring.sp : prescaler behind the ring, and the ring's edges
* ------------------------------------------------------------------------------------------------
* bench/presc_run.py runs this deck after the corner's header and cell netlist, with the kit's
* inverter in stdcells.sp in the run folder.

* ================================================================================================
* Solver and supply
* ================================================================================================
* The maximum step is the ring decks' and the whole-loop run's, 4 ps, or 3 ps with the ff models.
* rshunt gives the operating point a path at -40 C, where off devices leak too little, and gmin
* stepping in halves reached the operating point where the default steps failed.
.options method=trap rshunt=1e9
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.csparam vddc={vdd}
.csparam tmax={fast_process > 0.5 ? 3e-12 : 4e-12}
.param b3=1 b2=0 b1=0 b0=0 trel=2n
.csparam trel={trel}

* ================================================================================================
* Controls
* ================================================================================================
* Every control leaves an INVx1 cell of the kit, as the logic's outputs do. The buffer's and
* driver's enables rise after 20 ps, so the operating point holds clk low, and the prescaler is
* released at trel, once the ring has started.
.include stdcells.sp
Vnen      nen         0           0
Vnstart   nstart      0           PWL(0 {vdd} 20p {vdd} 40p 0)
Vnrst     nrst        0           PWL(0 0 {trel} 0 {trel+20p} {vdd})
Vnb3      nb3         0           {(1-b3)*vdd}
Vnb2      nb2         0           {(1-b2)*vdd}
Vnb1      nb1         0           {(1-b1)*vdd}
Vnb0      nb0         0           {(1-b0)*vdd}
Xcen      0 vdd nen     en          INVx1_ASAP7_75t_R
Xcbuf     0 vdd nstart  en_buf      INVx1_ASAP7_75t_R
Xcpresc   0 vdd nstart  en_presc    INVx1_ASAP7_75t_R
Xcdrv     0 vdd nstart  en_drv      INVx1_ASAP7_75t_R
Xcrst     0 vdd nrst    presc_rst   INVx1_ASAP7_75t_R
Xcb3      0 vdd nb3     band3       INVx1_ASAP7_75t_R
Xcb2      0 vdd nb2     band2       INVx1_ASAP7_75t_R
Xcb1      0 vdd nb1     band1       INVx1_ASAP7_75t_R
Xcb0      0 vdd nb0     band0       INVx1_ASAP7_75t_R
Xcmc      0 vdd nmc     mc          INVx1_ASAP7_75t_R
Cen       en          0           1f
Cbuf      en_buf      0           1f
Cpresc    en_presc    0           1f
Cdrv      en_drv      0           1f
Crst      presc_rst   0           1f
Cb3       band3       0           0.5f
Cb2       band2       0           0.5f
Cb1       band1       0           0.5f
Cb0       band0       0           0.5f
Cmc       mc          0           1f

* mc toggles 400 ps after each div rise, two to three ring cycles as in the loop, so the
* moduli alternate. The toggle starts high, which holds mc low until the first div edge.
Adiv      [div]       [div_d]     div_adc
Aone      one         one_pullup
Atog      one div_d NULL NULL tog_q tog_qb  mc_toggle
Amc       [tog_q]     [nmc]       mc_dac
.model div_adc    adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model one_pullup d_pullup
.model mc_toggle  d_tff(clk_delay=400p rise_delay=1p fall_delay=1p ic=1)
.model mc_dac     dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+                            t_rise=20p t_fall=20p)

* vctrl through the filter's R, vcal from a source, cal low
Vvc       vc_s        0           0.35
Rvc       vc_s        vctrl       {1.9k*rspread}
Vvcal     vcal        0           0.35
Vcal      cal         0           0

* ================================================================================================
* Ring and its loads
* ================================================================================================
Xvco      vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco
Xbuf      ring clk en_buf vdd 0 buf
Xpresc    clk mc en_presc presc_rst div cnt vdd 0 presc
Xdrv      clk clk_out en_drv vdd 0 drv
Cring     ring        0           {cwire}
Cclk      clk         0           {cwire}
Cphy      clk_out     0           20f
Cdiv      div         0           3f
Ccnt      cnt         0           2f

.control
let vh = 0.5*vddc
let v20 = 0.2*vddc
let v80 = 0.8*vddc
let rel = trel

* ------------------------------------------------------------------------------------------------
* Band nearest 5 GHz
* ------------------------------------------------------------------------------------------------
* One short run in band 8 and one step by the mean band step, since the corners put the ring's
* 5 GHz anywhere from band 6 to band 13.
let band = 8
tran 1p 3.5n 0 $&tmax
let ta = -1
let tb = -1
meas tran ta when v(ring)=$&vh rise=1 td=2n
meas tran tb when v(ring)=$&vh rise=4 td=2n
set s_ta = "$&ta"
set s_tb = "$&tb"
setplot const
destroy all
if $s_ta < 0 or $s_tb le $s_ta
  echo "presc_ring: the ring did not run in band 8"
  let f0 = -1
  let band = -1
else
  let f0 = 3/($s_tb - $s_ta)
  let band = 8 + floor(0.5 + ln(5e9/f0)/ln(1.058))
  if band > 15
    let band = 15
  end
  if band < 0
    let band = 0
  end
end
echo "ring_band8_ghz = $&f0"
echo "band = $&band"

* ------------------------------------------------------------------------------------------------
* Run behind the ring
* ------------------------------------------------------------------------------------------------
* 78 cycles at 0.92 times the expected frequency hold the release's wait for h, its first cycle
* and four whole div cycles.
if band ge 0
  let fe = f0*exp((band - 8)*ln(1.058))
  let tstop = rel + 78/(0.92*fe)
  let q3 = floor(band/8)
  let bb = band - 8*q3
  let q2 = floor(bb/4)
  let bb = bb - 4*q2
  let q1 = floor(bb/2)
  let q0 = bb - 2*q1
  alterparam b3 = $&q3
  alterparam b2 = $&q2
  alterparam b1 = $&q1
  alterparam b0 = $&q0
  reset
  tran 1p $&tstop 0 $&tmax
  let tran_end = time[length(time)-1]

  * div rises, each cleared first since a failed meas keeps its value
  let m1 = -1
  let m2 = -1
  let m3 = -1
  let m4 = -1
  let m5 = -1
  meas tran m1 when v(div)=$&vh rise=1 td=$&rel
  meas tran m2 when v(div)=$&vh rise=2 td=$&rel
  meas tran m3 when v(div)=$&vh rise=3 td=$&rel
  meas tran m4 when v(div)=$&vh rise=4 td=$&rel
  meas tran m5 when v(div)=$&vh rise=5 td=$&rel

  * ring period over the div cycles
  let p1 = -1
  let p2 = -1
  let ring_period_ps = -1
  if m1 > 0
    meas tran p1 when v(ring)=$&vh rise=1 td=$&m1
    meas tran p2 when v(ring)=$&vh rise=61 td=$&m1
    if p1 > 0 and p2 > p1
      let ring_period_ps = (p2 - p1)/60*1e12
    end
  end

  * edges and duty over four cycles, levels over the div cycles
  let ring_rise_ps = -1
  let ring_fall_ps = -1
  let ring_duty_pct = -1
  let ring_top_pct = -1
  let ring_bottom_pct = 1
  if ring_period_ps > 0
    let per = ring_period_ps*1e-12
    let rsum = 0
    let fsum = 0
    let dsum = 0
    let good = 1
    let k = 0
    while k < 4
      let rk = -1
      let fk = -1
      let r20 = -1
      let r80 = -1
      let f80 = -1
      let f20 = -1
      let tk = p1 + (k + 0.75)*per
      meas tran rk when v(ring)=$&vh rise=1 td=$&tk
      let tr = rk - 0.3*per
      meas tran r20 when v(ring)=$&v20 rise=1 td=$&tr
      meas tran r80 when v(ring)=$&v80 rise=1 td=$&tr
      meas tran fk when v(ring)=$&vh fall=1 td=$&rk
      let tf = fk - 0.3*per
      meas tran f80 when v(ring)=$&v80 fall=1 td=$&tf
      meas tran f20 when v(ring)=$&v20 fall=1 td=$&tf
      let ok = (rk gt tk) and (r20 gt tr) and (r80 gt r20) and (r80 lt rk + 0.3*per)
      let ok = ok and (fk gt rk) and (f80 gt tf) and (f20 gt f80) and (f20 lt fk + 0.3*per)
      if ok = 1
        let rsum = rsum + r80 - r20
        let fsum = fsum + f20 - f80
        let dsum = dsum + (fk - rk)/per
      else
        let good = 0
      end
      let k = k + 1
    end
    let vhi = -1
    let vlo = 1
    meas tran vhi max v(ring) from=$&m1 to=$&tran_end
    meas tran vlo min v(ring) from=$&m1 to=$&tran_end
    if good = 1 and vhi > vlo
      let ring_rise_ps = rsum/4*1e12
      let ring_fall_ps = fsum/4*1e12
      let ring_duty_pct = dsum/4*100
      let ring_top_pct = vhi/vddc*100
      let ring_bottom_pct = vlo/vddc*100
    end
  end

  let m1 = m1*1e12
  let m2 = m2*1e12
  let m3 = m3*1e12
  let m4 = m4*1e12
  let m5 = m5*1e12
  echo "tran_stop = $&tstop"
  echo "tran_end = $&tran_end"
  echo "div_rise1_ps = $&m1"
  echo "div_rise2_ps = $&m2"
  echo "div_rise3_ps = $&m3"
  echo "div_rise4_ps = $&m4"
  echo "div_rise5_ps = $&m5"
  echo "ring_period_ps = $&ring_period_ps"
  echo "ring_rise_ps = $&ring_rise_ps"
  echo "ring_fall_ps = $&ring_fall_ps"
  echo "ring_duty_pct = $&ring_duty_pct"
  echo "ring_top_pct = $&ring_top_pct"
  echo "ring_bottom_pct = $&ring_bottom_pct"
end

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc
.end
