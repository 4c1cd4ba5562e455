ring_edges : edges, levels and duty of the ring and the driver near 5 GHz
* ------------------------------------------------------------------------------------------------
* ring_edges.sp : ring and driver edges near 5 GHz
* ------------------------------------------------------------------------------------------------
* The drv bench's source copies the ring's edges, levels and duty from this deck, which also
* gives the driver's own figures behind the real ring as a check on that source.

.include $ROOT/bench/ring_dut.inc
.csparam vddc={vdd}

.control
* ------------------------------------------------------------------------------------------------
* Grid
* ------------------------------------------------------------------------------------------------
* At each vctrl the band is stepped towards 5 GHz, by the mean band step, until it stays.
compose vl values 0.22 0.35 0.48
let nv = length(vl)
let vd = vddc
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
let ncyc = 4

let worst_rise = 0
let worst_fall = 0
let low_duty = 100
let high_duty = 0
let low_top = 200
let low_bottom = 0
let out_rise = 0
let out_fall = 0
let out_low = 100
let out_high = 0
let bad = 0
let band = 8

let i = 0
while i < nv
  let va = vl[i]
  alterparam va = $&va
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
    tran 1p 4.2n 0 2p
    let tend = time[length(time)-1]
    let ta = -1
    let tc = -1
    meas tran ta when v(ring)=$&v50 rise=1 td=3n
    meas tran tc when v(ring)=$&v50 rise=2 td=3n
    let ok = 0
    let f = 5e9
    if tend > 4.19n and ta > 0 and tc > ta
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
  * Ring node and driver output over four cycles
  * ----------------------------------------------------------------------------------------------
  * The last run is still the current one unless it failed.
  if $s_ok = 1
    setplot $runplot
    let per = tc - ta
    let ok = 1
    let rmax = 0
    let fmax = 0
    let dmin = 100
    let dmax = 0
    let omin = 100
    let omax = 0
    let orise = 0
    let ofall = 0
    let k = 0
    while k < ncyc and ok = 1
      let rk = -1
      let fk = -1
      let r20 = -1
      let r80 = -1
      let f80 = -1
      let f20 = -1
      let ok1 = -1
      let of1 = -1
      let o20 = -1
      let o80 = -1
      let p80 = -1
      let p20 = -1
      let tk = ta + (k - 0.25)*per
      meas tran rk when v(ring)=$&v50 rise=1 td=$&tk
      let tr = rk - 0.3*per
      meas tran r20 when v(ring)=$&v20 rise=1 td=$&tr
      meas tran r80 when v(ring)=$&v80 rise=1 td=$&tr
      meas tran fk when v(ring)=$&v50 fall=1 td=$&rk
      let tf = fk - 0.3*per
      meas tran f80 when v(ring)=$&v80 fall=1 td=$&tf
      meas tran f20 when v(ring)=$&v20 fall=1 td=$&tf
      meas tran ok1 when v(clkout)=$&v50 rise=1 td=$&rk
      meas tran of1 when v(clkout)=$&v50 fall=1 td=$&ok1
      let to = ok1 - 0.25*per
      meas tran o20 when v(clkout)=$&v20 rise=1 td=$&to
      meas tran o80 when v(clkout)=$&v80 rise=1 td=$&to
      let tp = of1 - 0.25*per
      meas tran p80 when v(clkout)=$&v80 fall=1 td=$&tp
      meas tran p20 when v(clkout)=$&v20 fall=1 td=$&tp
      let good = (rk gt 0) and (fk gt rk) and (r20 gt tr) and (r80 gt r20) and (f80 gt tf) and (f20 gt f80)
      let good = good and (ok1 gt rk) and (of1 gt ok1) and (o20 gt to) and (o80 gt o20) and (p80 gt tp) and (p20 gt p80)
      if good = 1
        let dk = 100*(fk - rk)/per
        let ek = 100*(of1 - ok1)/per
        if r80 - r20 > rmax
          let rmax = r80 - r20
        end
        if f20 - f80 > fmax
          let fmax = f20 - f80
        end
        if o80 - o20 > orise
          let orise = o80 - o20
        end
        if p20 - p80 > ofall
          let ofall = p20 - p80
        end
        if dk < dmin
          let dmin = dk
        end
        if dk > dmax
          let dmax = dk
        end
        if ek < omin
          let omin = ek
        end
        if ek > omax
          let omax = ek
        end
      else
        let ok = 0
      end
      let k = k + 1
    end
    let vhi = -1
    let vlo = 1
    meas tran vhi max v(ring) from=3n to=4.2n
    meas tran vlo min v(ring) from=3n to=4.2n
    if vhi < vlo
      let ok = 0
    end
    let fg = 1/per/1e9
    let rps = rmax*1e12
    let fps = fmax*1e12
    let ors = orise*1e12
    let ofs = ofall*1e12
    let top = 100*vhi/vd
    let bottom = 100*vlo/vd
    let bandv = band
    echo "  vctrl $&va V, band $&bandv, $&fg GHz: run $&ok, ring edges $&rps and $&fps ps, duty $&dmin to $&dmax %, levels $&bottom to $&top % of vdd; driver edges $&ors and $&ofs ps, duty $&omin to $&omax %"
    set s_ok = "$&ok"
    set s_rps = "$&rps"
    set s_fps = "$&fps"
    set s_dmin = "$&dmin"
    set s_dmax = "$&dmax"
    set s_top = "$&top"
    set s_bottom = "$&bottom"
    set s_ors = "$&ors"
    set s_ofs = "$&ofs"
    set s_omin = "$&omin"
    set s_omax = "$&omax"
    setplot const
    if $s_ok = 1
      if $s_rps > worst_rise
        let worst_rise = $s_rps
      end
      if $s_fps > worst_fall
        let worst_fall = $s_fps
      end
      if $s_dmin < low_duty
        let low_duty = $s_dmin
      end
      if $s_dmax > high_duty
        let high_duty = $s_dmax
      end
      if $s_top < low_top
        let low_top = $s_top
      end
      if $s_bottom < low_bottom
        let low_bottom = $s_bottom
      end
      if $s_ors > out_rise
        let out_rise = $s_ors
      end
      if $s_ofs > out_fall
        let out_fall = $s_ofs
      end
      if $s_omin < out_low
        let out_low = $s_omin
      end
      if $s_omax > out_high
        let out_high = $s_omax
      end
    else
      let bad = bad + 1
    end
  end
  destroy all
  let i = i + 1
end

* ------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------
let ring_rise_max_ps = -1
let ring_fall_max_ps = -1
let ring_duty_min_pct = -1
let ring_duty_max_pct = -1
let ring_top_min_pct = -1
let ring_bottom_min_pct = 1
let out_rise_max_ps = -1
let out_fall_max_ps = -1
let out_duty_min_pct = -1
let out_duty_max_pct = -1
if bad = 0
  let ring_rise_max_ps = worst_rise
  let ring_fall_max_ps = worst_fall
  let ring_duty_min_pct = low_duty
  let ring_duty_max_pct = high_duty
  let ring_top_min_pct = low_top
  let ring_bottom_min_pct = low_bottom
  let out_rise_max_ps = out_rise
  let out_fall_max_ps = out_fall
  let out_duty_min_pct = out_low
  let out_duty_max_pct = out_high
else
  echo "ring_edges: $&bad runs failed"
end
echo "ring_rise_max_ps = $&ring_rise_max_ps"
echo "ring_fall_max_ps = $&ring_fall_max_ps"
echo "ring_duty_min_pct = $&ring_duty_min_pct"
echo "ring_duty_max_pct = $&ring_duty_max_pct"
echo "ring_top_min_pct = $&ring_top_min_pct"
echo "ring_bottom_min_pct = $&ring_bottom_min_pct"
echo "out_rise_max_ps = $&out_rise_max_ps"
echo "out_fall_max_ps = $&out_fall_max_ps"
echo "out_duty_min_pct = $&out_duty_min_pct"
echo "out_duty_max_pct = $&out_duty_max_pct"

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc
.end
