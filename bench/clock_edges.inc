* ------------------------------------------------------------------------------------------------
* clock_edges.inc : edges, duty and levels of a clock
* ------------------------------------------------------------------------------------------------

* Takes the node and the supply source in the string variables edge_node and edge_supply, and
* vd, per, tfrom, ncyc and the error count bad, after a transient. Over ncyc cycles from the
* first rise through vd/2 after tfrom, it gives the slowest 20 to 80 % rise and fall in seconds
* (edge_rise, edge_fall), the least and largest duty at vd/2 in percent (edge_duty_min,
* edge_duty_max), the highest and lowest level (edge_top, edge_bottom), the first and last rise
* through vd/2 (edge_start, edge_end) and the mean power drawn from the supply over those whole
* cycles in watts (edge_power). Each crossing starts at -1, so a measure that finds nothing
* leaves an order that fails. A cycle whose length is not within 10 % of per, or an edge whose
* 20 and 80 % crossings do not lie on either side of its vd/2 crossing, counts as an error.
.control
let e20 = 0.2*vd
let e50 = 0.5*vd
let e80 = 0.8*vd
let edge_rise     = -1
let edge_fall     = -1
let edge_duty_min = -1
let edge_duty_max = -1
let edge_top      = -1
let edge_bottom   = -1
let edge_start    = -1
let edge_end      = -1
let edge_power    = -1
let e_rise = 0
let e_fall = 0
let e_dmin = 1000
let e_dmax = -1000
let e_ok   = 1

let e_r0 = -1
meas tran e_r0 when $edge_node=$&e50 rise=1 td=$&tfrom
if e_r0 < tfrom
  let e_ok = 0
end

* cycles
let e_rk = e_r0
let e_k  = 0
while e_k < ncyc and e_ok = 1
  let e_fk  = -1
  let e_nk  = -1
  let e_r20 = -1
  let e_r80 = -1
  let e_f80 = -1
  let e_f20 = -1
  meas tran e_fk when $edge_node=$&e50 fall=1 td=$&e_rk
  meas tran e_nk when $edge_node=$&e50 rise=1 td=$&e_fk
  let e_tr = e_rk - 0.3*per
  meas tran e_r20 when $edge_node=$&e20 rise=1 td=$&e_tr
  meas tran e_r80 when $edge_node=$&e80 rise=1 td=$&e_tr
  let e_tf = e_fk - 0.3*per
  meas tran e_f80 when $edge_node=$&e80 fall=1 td=$&e_tf
  meas tran e_f20 when $edge_node=$&e20 fall=1 td=$&e_tf
  let e_len  = e_nk - e_rk
  let e_good = (e_fk gt e_rk) and (e_nk gt e_fk) and (e_len gt 0.9*per) and (e_len lt 1.1*per)
  let e_good = e_good and (e_r20 gt e_tr) and (e_r20 lt e_rk) and (e_r80 gt e_rk)
  let e_good = e_good and (e_f80 gt e_tf) and (e_f80 lt e_fk) and (e_f20 gt e_fk)
  if e_good = 1
    let e_dk = 100*(e_fk - e_rk)/e_len
    if e_r80 - e_r20 > e_rise
      let e_rise = e_r80 - e_r20
    end
    if e_f20 - e_f80 > e_fall
      let e_fall = e_f20 - e_f80
    end
    if e_dk < e_dmin
      let e_dmin = e_dk
    end
    if e_dk > e_dmax
      let e_dmax = e_dk
    end
    let e_rk = e_nk
  else
    let e_ok = 0
  end
  let e_k = e_k + 1
end

* levels and power
let e_hi = -1000
let e_lo = 1000
let e_iav = 1
if e_ok = 1
  meas tran e_hi max $edge_node from=$&e_r0 to=$&e_rk
  meas tran e_lo min $edge_node from=$&e_r0 to=$&e_rk
  meas tran e_iav avg i($edge_supply) from=$&e_r0 to=$&e_rk
  if e_hi le e_lo or e_iav ge 0
    let e_ok = 0
  end
end

if e_ok = 1
  let edge_rise     = e_rise
  let edge_fall     = e_fall
  let edge_duty_min = e_dmin
  let edge_duty_max = e_dmax
  let edge_top      = e_hi
  let edge_bottom   = e_lo
  let edge_start    = e_r0
  let edge_end      = e_rk
  let edge_power    = -e_iav*vd
else
  let bad = bad + 1
  echo "clock_edges: $edge_node has no clean cycle $&e_k after $&tfrom s"
end
.endc
