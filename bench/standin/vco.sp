* ------------------------------------------------------------------------------------------------
* standin/vco.sp : behavioural ring and buffer for loop bring-up only
* ------------------------------------------------------------------------------------------------
* Bench-only stand-in, never part of the IP. Frequency is linear in vctrl around the band
* centre, with the gain and centre given as parameters.

.subckt vco_standin vctrl out ph vdd vss f0=5e9 kvco=1.7e9 v0=0.35
Bph   vss ph    I = {f0} + {kvco}*(v(vctrl) - {v0})
Cph   ph  vss   1
Rph   ph  vss   1e15
Bout  out vss   V = v(vdd)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(ph))))
.ends

.subckt div_standin ph div vdd vss n=16.6667
Bdiv  div vss   V = v(vdd)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(ph)/{n})))
.ends
