drv bench
* ------------------------------------------------------------------------------------------------
* drv.sp : driver edges, duty, delay and power behind the buffer
* ------------------------------------------------------------------------------------------------
* rshunt gives the operating point a path at -40 C, where the off devices leak too little for it
.options method=trap klu rshunt=1e10
.csparam vddc={vdd}

* ================================================================================================
* Ring source
* ================================================================================================
* The edges, levels and duty are the ring's own near 5 GHz over the vctrl window at the six
* corner points (bench/ring_edges.sp), each taken at its worst and rounded outward: 35 ps rising
* and 55 ps falling from 20 to 80 % of vdd, from 6 % of vdd below ground to 92 % of vdd, and a
* duty of 46 or 52 % at vdd/2. The width is set so that the source stays above vdd/2 for exactly
* duty times the period.
.param fclk=5e9 per={1/fclk} duty=0.46
.param low={-0.06*vdd} high={0.92*vdd}
.param tramp={35p*(high - low)/(0.6*vdd)} tfall={55p*(high - low)/(0.6*vdd)}
.param share={(high - 0.5*vdd)/(high - low)}
.param wide={duty*per - share*(tramp + tfall)}
Vclk    src     0       PULSE({low} {high} 0 {tramp} {tfall} {wide} {per})
Rsrc    src     ring    100
Cring   ring    0       5f

* ================================================================================================
* Buffer, prescaler and driver as the loop wires them
* ================================================================================================
* supplies, the driver's own for its power
Vbuf    vddb    0       {vdd}
Vpre    vddp    0       {vdd}
Vdrv    vddd    0       {vdd}

* The prescaler is enabled one cycle in, after the operating point, which its dynamic nodes make
* hard to find, and released four cycles in. mc stays low, since it clocks only the 4/5 stage.
Ven     en      0       PWL(0 0 {per} 0 {per+20p} {vdd})
Vrst    rst     0       PWL(0 {vdd} {4*per} {vdd} {4*per+20p} 0)
Vmc     mc      0       0
Cen     en      0       {cwire}
Crst    rst     0       {cwire}
Cmc     mc      0       {cwire}

Xbuf    ring    clk     vddb    vddb    0       buf
Xpresc  clk     mc      en      rst     div     cnt     vddp    0       presc
Xdrv    clk     out     vddd    vddd    0       drv
Cclk    clk     0       {cwire}
Cdiv    div     0       3f
Ccnt    cnt     0       2f

* PHY clock input
Cphy    out     0       20f
Cout    out     0       {cwire}

.control
* ------------------------------------------------------------------------------------------------
* Grid
* ------------------------------------------------------------------------------------------------
* 5 GHz and the ends of the ring's required range, 4.6 and 5.4 GHz, each at the ring's lowest
* and highest duty. Every figure is the worst over the grid and over sixteen cycles of each run,
* one whole division of the prescaler, except delays and power, which are taken at 5 GHz.
compose fl values 5.0 4.6 5.4
compose dl values 0.46 0.52
let nf = length(fl)
let nd = length(dl)
let ncyc = 16
let vd = vddc
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd

let rise_max_ps = -1
let fall_max_ps = -1
let duty_min_pct = -1
let duty_max_pct = -1
let buffer_duty_min_pct = -1
let buffer_duty_max_pct = -1
let swing_min_pct = -1
let delay_rise_ps = -1
let delay_fall_ps = -1
let power_mw = -1
let worst_rise = 0
let worst_fall = 0
let low_duty = 100
let high_duty = 0
let low_buffer = 100
let high_buffer = 0
let low_swing = 1000
let bad = 0
let runs = 0

let i = 0
while i < nf
  let j = 0
  while j < nd
    let f = fl[i]*1e9
    let dt = dl[j]
    let per = 1/f
    * Six cycles settle, sixteen are measured and one is spare. The step cap stays 0.3 steps off
    * a whole fraction of the period, where the prescaler bench met a time step too small.
    let tstop = 24*per
    let tmax = per/(ceil(per/3.3p) + 0.3)
    alterparam fclk = $&f
    alterparam duty = $&dt
    rusage time
    reset
    tran 1p $&tstop 0 $&tmax
    let tend = time[length(time)-1]

    * --------------------------------------------------------------------------------------------
    * Per cycle
    * --------------------------------------------------------------------------------------------
    * Each crossing is searched from a time that lies in the level before it, and a measure that
    * finds nothing leaves -1, which fails the run.
    let ok = 1
    if tend < 0.999*tstop
      let ok = 0
    end
    let rmax = 0
    let fmax = 0
    let dmin = 100
    let dmax = 0
    let bmin = 100
    let bmax = 0
    let drsum = 0
    let dfsum = 0
    let r0 = -1
    let t6 = 6*per
    meas tran r0 when v(out)=$&v50 rise=1 td=$&t6
    if r0 < 0
      let ok = 0
    end
    let k = 0
    while k < ncyc and ok = 1
      let rk = -1
      let fk = -1
      let r20 = -1
      let r80 = -1
      let f80 = -1
      let f20 = -1
      let ck = -1
      let cf = -1
      let cn = -1
      let tk = r0 + (k - 0.25)*per
      meas tran rk when v(out)=$&v50 rise=1 td=$&tk
      let tr = rk - 0.25*per
      meas tran r20 when v(out)=$&v20 rise=1 td=$&tr
      meas tran r80 when v(out)=$&v80 rise=1 td=$&tr
      meas tran fk when v(out)=$&v50 fall=1 td=$&rk
      let tf = fk - 0.25*per
      meas tran f80 when v(out)=$&v80 fall=1 td=$&tf
      meas tran f20 when v(out)=$&v20 fall=1 td=$&tf
      let tc = rk - 0.35*per
      meas tran ck when v(clk)=$&v50 rise=1 td=$&tc
      meas tran cf when v(clk)=$&v50 fall=1 td=$&ck
      meas tran cn when v(clk)=$&v50 rise=1 td=$&cf
      let good = (rk gt 0) and (fk gt rk) and (r20 gt tr) and (r80 gt r20) and (f80 gt tf) and (f20 gt f80)
      let good = good and (ck gt tc) and (ck lt rk) and (cf gt ck) and (cn gt cf) and (cn - ck lt 1.01*per)
      if good = 1
        let dk = 100*(fk - rk)/per
        let bk = 100*(cf - ck)/per
        if r80 - r20 > rmax
          let rmax = r80 - r20
        end
        if f20 - f80 > fmax
          let fmax = f20 - f80
        end
        if dk < dmin
          let dmin = dk
        end
        if dk > dmax
          let dmax = dk
        end
        if bk < bmin
          let bmin = bk
        end
        if bk > bmax
          let bmax = bk
        end
        let drsum = drsum + rk - ck
        let dfsum = dfsum + fk - cf
      else
        let ok = 0
      end
      let k = k + 1
    end

    * --------------------------------------------------------------------------------------------
    * Per run
    * --------------------------------------------------------------------------------------------
    let iav = 1
    let vhi = -1
    let vlo = 1
    let tw1 = r0 + ncyc*per
    if ok = 1
      meas tran iav avg i(vdrv) from=$&r0 to=$&tw1
      meas tran vhi max v(out) from=$&r0 to=$&tw1
      meas tran vlo min v(out) from=$&r0 to=$&tw1
      if iav > -1e-9 or vhi < vlo
        let ok = 0
      end
    end
    let swing = 100*(vhi - vlo)/vd
    let pw = -iav*vd*1e3
    let drp = drsum/ncyc*1e12
    let dfp = dfsum/ncyc*1e12
    let fg = fl[i]
    let dpc = 100*dt
    let rps = rmax*1e12
    let fps = fmax*1e12
    echo "  $&fg GHz, source duty $&dpc %: run $&ok, edges $&rps and $&fps ps, duty $&dmin to $&dmax %, buffer $&bmin to $&bmax %, delays $&drp and $&dfp ps, swing $&swing %, $&pw mW"
    set s_ok = "$&ok"
    set s_rise = "$&rps"
    set s_fall = "$&fps"
    set s_dmin = "$&dmin"
    set s_dmax = "$&dmax"
    set s_bmin = "$&bmin"
    set s_bmax = "$&bmax"
    set s_swing = "$&swing"
    set s_drp = "$&drp"
    set s_dfp = "$&dfp"
    set s_pw = "$&pw"
    setplot const
    let runs = runs + 1
    if $s_ok = 1
      if $s_rise > worst_rise
        let worst_rise = $s_rise
      end
      if $s_fall > worst_fall
        let worst_fall = $s_fall
      end
      if $s_dmin < low_duty
        let low_duty = $s_dmin
      end
      if $s_dmax > high_duty
        let high_duty = $s_dmax
      end
      if $s_bmin < low_buffer
        let low_buffer = $s_bmin
      end
      if $s_bmax > high_buffer
        let high_buffer = $s_bmax
      end
      if $s_swing < low_swing
        let low_swing = $s_swing
      end
      if i = 0
        if $s_drp > delay_rise_ps
          let delay_rise_ps = $s_drp
        end
        if $s_dfp > delay_fall_ps
          let delay_fall_ps = $s_dfp
        end
        if $s_pw > power_mw
          let power_mw = $s_pw
        end
      end
    else
      let bad = bad + 1
    end
    destroy all
    let j = j + 1
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------
* One failed run voids every figure, so a run that stops short or misses an edge fails the rows.
if bad = 0 and runs = nf*nd
  let rise_max_ps = worst_rise
  let fall_max_ps = worst_fall
  let duty_min_pct = low_duty
  let duty_max_pct = high_duty
  let buffer_duty_min_pct = low_buffer
  let buffer_duty_max_pct = high_buffer
  let swing_min_pct = low_swing
else
  let delay_rise_ps = -1
  let delay_fall_ps = -1
  let power_mw = -1
  echo "drv: $&bad of $&runs runs failed"
end
echo "rise_max_ps = $&rise_max_ps"
echo "fall_max_ps = $&fall_max_ps"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "buffer_duty_min_pct = $&buffer_duty_min_pct"
echo "buffer_duty_max_pct = $&buffer_duty_max_pct"
echo "swing_min_pct = $&swing_min_pct"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "power_mw = $&power_mw"

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc
.end
