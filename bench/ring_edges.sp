ring_edges : edges, levels, duty and drive of the ring near 5 GHz
* ------------------------------------------------------------------------------------------------
* ring_edges.sp : ring edges and drive near 5 GHz
* ------------------------------------------------------------------------------------------------
* bench/ring_source.inc takes its values from the src_ figures of this deck, at the vctrl of
* the mid tap (0.35 V), where the calibration aims the lock.

.include $ROOT/bench/ring_dut.inc
.csparam vddc={vdd}

* The drive is the stage's delay against its load: a second run adds cextra to the ring's node,
* and the extra delay from n2 to the ring over cextra is its output resistance.
.param cextra=1e-21
Cextra  ring    0       {cextra}

.control
* ------------------------------------------------------------------------------------------------
* Grid
* ------------------------------------------------------------------------------------------------
* At each vctrl the band is stepped towards 5 GHz, by the mean band step, until it stays.
compose vl values 0.35 0.22 0.48
let nv = length(vl)
let vd = vddc
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
let ncyc = 4
let dcload = 50f
let tstop = 4.2n
let tfirst = 3n

let src = vector(10)
let src_lo = vector(10)
let src_hi = vector(10)
let m = 0
while m < 10
  let src[m] = -1
  let src_lo[m] = 1e12
  let src_hi[m] = -1e12
  let m = m + 1
end
let res = vector(10)
let bad = 0
let band = 8

let i = 0
while i < nv
  let va = vl[i]
  alterparam va = $&va
  alterparam cextra = 1e-21
  let pass = 0
  let moved = 1
  while pass < 4 and moved = 1
    let bb = band
    let q3 = floor(bb/8)
    let bb = bb - 8*q3
    let q2 = floor(bb/4)
    let bb = bb - 4*q2
    let q1 = floor(bb/2)
    let q0 = bb - 2*q1
    alterparam b3 = $&q3
    alterparam b2 = $&q2
    alterparam b1 = $&q1
    alterparam b0 = $&q0
    rusage time
    reset
    tran 1p $&tstop 0 2p
    let tend = time[length(time)-1]
    let ta = -1
    let tc = -1
    meas tran ta when v(ring)=$&v50 rise=1 td=$&tfirst
    meas tran tc when v(ring)=$&v50 rise=2 td=$&tfirst
    let ok = 0
    let f = 5e9
    if tend > 0.998*tstop and ta > 0 and tc > ta
      let ok = 1
      let f = 1/(tc - ta)
    end
    set s_ok = "$&ok"
    set s_f = "$&f"
    set runplot = "$curplot"
    setplot const
    let moved = 0
    if $s_ok = 1
      let step = floor(0.5 + ln(5e9/$s_f)/ln(1.058))
      let next = band + step
      if next > 15
        let next = 15
      end
      if next < 0
        let next = 0
      end
      if next ne band and pass < 3
        let band = next
        let moved = 1
        destroy all
      end
    else
      let bad = bad + 1
    end
    let pass = pass + 1
  end

  * ----------------------------------------------------------------------------------------------
  * Ring node over four cycles, then the same band with cextra
  * ----------------------------------------------------------------------------------------------
  * The last run is still the current one unless it failed. Each crossing starts at -1, so a
  * measure that finds nothing leaves an order that fails.
  let lap = 2
  if $s_ok = 1
    let lap = 0
  end
  while lap < 2
    if lap = 1
      alterparam cextra = $&dcload
      rusage time
      reset
      tran 1p $&tstop 0 2p
      let tend = time[length(time)-1]
      let ta = -1
      let tc = -1
      meas tran ta when v(ring)=$&v50 rise=1 td=$&tfirst
      meas tran tc when v(ring)=$&v50 rise=2 td=$&tfirst
      let ok = 1
      if tend < 0.998*tstop or ta < 0 or tc < ta
        let ok = 0
      end
    else
      setplot $runplot
      let ok = 1
    end
    let per = tc - ta
    let rmax = 0
    let fmax = 0
    let dsum = 0
    let upsum = 0
    let dnsum = 0
    let k = 0
    while k < ncyc and ok = 1
      let rk = -1
      let fk = -1
      let nk = -1
      let r20 = -1
      let r80 = -1
      let f80 = -1
      let f20 = -1
      let gf = -1
      let gr = -1
      let tk = ta + (k - 0.25)*per
      meas tran rk when v(ring)=$&v50 rise=1 td=$&tk
      let tr = rk - 0.3*per
      meas tran r20 when v(ring)=$&v20 rise=1 td=$&tr
      meas tran r80 when v(ring)=$&v80 rise=1 td=$&tr
      meas tran fk when v(ring)=$&v50 fall=1 td=$&rk
      meas tran nk when v(ring)=$&v50 rise=1 td=$&fk
      let tf = fk - 0.3*per
      meas tran f80 when v(ring)=$&v80 fall=1 td=$&tf
      meas tran f20 when v(ring)=$&v20 fall=1 td=$&tf
      meas tran gf when v(xvco.n2)=$&v50 fall=1 td=$&tr
      meas tran gr when v(xvco.n2)=$&v50 rise=1 td=$&tf
      let good = (rk gt tk) and (fk gt rk) and (nk gt fk) and (r20 gt tr) and (r20 lt rk) and (r80 gt rk)
      let good = good and (f80 gt tf) and (f80 lt fk) and (f20 gt fk) and (gf gt tr) and (gf lt rk)
      let good = good and (gr gt tf) and (gr lt fk) and (nk - rk gt 0.9*per) and (nk - rk lt 1.1*per)
      if good = 1
        if r80 - r20 > rmax
          let rmax = r80 - r20
        end
        if f20 - f80 > fmax
          let fmax = f20 - f80
        end
        let dsum = dsum + 100*(fk - rk)/(nk - rk)
        let upsum = upsum + rk - gf
        let dnsum = dnsum + fk - gr
      else
        let ok = 0
      end
      let k = k + 1
    end
    let vhi = -1
    let vlo = 1
    if ok = 1
      meas tran vhi max v(ring) from=$&tfirst to=$&tstop
      meas tran vlo min v(ring) from=$&tfirst to=$&tstop
      if vhi < vlo
        let ok = 0
      end
    end

    * Values leave the run's plot as strings, since its vectors die with it.
    let fr = 1/per
    let dav = dsum/ncyc
    let top = 100*vhi/vd
    let bottom = 100*vlo/vd
    let upd = upsum/ncyc
    let dnd = dnsum/ncyc
    set s_ok = "$&ok"
    set s_f = "$&fr"
    set s_rise = "$&rmax"
    set s_fall = "$&fmax"
    set s_duty = "$&dav"
    set s_top = "$&top"
    set s_bottom = "$&bottom"
    set s_up = "$&upd"
    set s_dn = "$&dnd"
    setplot const
    if $s_ok = 1
      if lap = 0
        let res[0] = $s_f/1e9
        let res[1] = $s_rise*1e12
        let res[2] = $s_fall*1e12
        let res[3] = $s_duty
        let res[4] = $s_top
        let res[5] = $s_bottom
        let res[6] = $s_rise*$s_f
        let res[7] = $s_fall*$s_f
        let up0 = $s_up
        let dn0 = $s_dn
      else
        let res[8] = ($s_up - up0)/dcload
        let res[9] = ($s_dn - dn0)/dcload
        let r0 = res[0]
        let r1 = res[1]
        let r2 = res[2]
        let r3 = res[3]
        let r4 = res[4]
        let r5 = res[5]
        let r8 = res[8]
        let r9 = res[9]
        let bandv = band
        echo "  vctrl $&va V, band $&bandv, $&r0 GHz: edges $&r1 and $&r2 ps, duty $&r3 %, levels $&r5 to $&r4 % of vdd, drive $&r8 and $&r9 ohm"
        let m = 0
        while m < 10
          if i = 0
            let src[m] = res[m]
          end
          if res[m] < src_lo[m]
            let src_lo[m] = res[m]
          end
          if res[m] > src_hi[m]
            let src_hi[m] = res[m]
          end
          let m = m + 1
        end
      end
    else
      let bad = bad + 1
      let lap = 2
    end
    destroy all
    let lap = lap + 1
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------
* src_ figures are those of the mid tap, range_ figures the least and largest over the grid.
if bad > 0
  let m = 0
  while m < 10
    let src[m] = -1
    let src_lo[m] = -1
    let src_hi[m] = -1
    let m = m + 1
  end
  echo "ring_edges: $&bad runs failed"
end
let src_fghz         = src[0]
let src_rise_ps      = src[1]
let src_fall_ps      = src[2]
let src_duty_pct     = src[3]
let src_top_pct      = src[4]
let src_bottom_pct   = src[5]
let src_rise_period  = src[6]
let src_fall_period  = src[7]
let src_rup_ohm      = src[8]
let src_rdn_ohm      = src[9]
let range_rise_lo_ps = src_lo[1]
let range_rise_hi_ps = src_hi[1]
let range_fall_lo_ps = src_lo[2]
let range_fall_hi_ps = src_hi[2]
let range_duty_lo    = src_lo[3]
let range_duty_hi    = src_hi[3]
echo "src_fghz = $&src_fghz"
echo "src_rise_ps = $&src_rise_ps"
echo "src_fall_ps = $&src_fall_ps"
echo "src_duty_pct = $&src_duty_pct"
echo "src_top_pct = $&src_top_pct"
echo "src_bottom_pct = $&src_bottom_pct"
echo "src_rise_period = $&src_rise_period"
echo "src_fall_period = $&src_fall_period"
echo "src_rup_ohm = $&src_rup_ohm"
echo "src_rdn_ohm = $&src_rdn_ohm"
echo "range_rise_lo_ps = $&range_rise_lo_ps"
echo "range_rise_hi_ps = $&range_rise_hi_ps"
echo "range_fall_lo_ps = $&range_fall_lo_ps"
echo "range_fall_hi_ps = $&range_fall_hi_ps"
echo "range_duty_lo_pct = $&range_duty_lo"
echo "range_duty_hi_pct = $&range_duty_hi"

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc
.end
