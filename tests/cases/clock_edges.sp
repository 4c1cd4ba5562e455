clock edges : known answers for the driver bench's edge, duty, level and power figures
* ------------------------------------------------------------------------------------------
* clock_edges.sp : known-answer cases for clock_edges.inc
* ------------------------------------------------------------------------------------------

* Run from anywhere with ngspice -b. The last line is "clock_edges failures = N". Each source
* drives 1 kohm, so its supply draws the mean of its waveform in mA.

* ==========================================================================================
* Waveforms
* ==========================================================================================
* a: one trapezoid, 50 ps up and 30 ps down from 0 to 0.7 V, 70 ps flat, 200 ps period. Its
*    edges are 30 and 18 ps from 20 to 80 %, its duty 55 %, its mean 0.385 V.
* b: cycles of 210 and 190 ps between rises, duty 110/210 then 90/190, edges 30 and 18 ps
*    then 42 and 24 ps, mean 0.35 V over the pair.
* c: b with its cycles in the other order.
* short: a from 0 to 0.5 V, which never reaches 80 % of 0.7 V.
* flat: held at 0.35 V.
Va     a    0  PULSE(0 0.7 0 50p 30p 70p 200p)
Vb     b    0  PWL(0 0 50p 0.7 120p 0.7 150p 0 200p 0 270p 0.7 305p 0.7 345p 0 400p 0) r=0
Vc     c    0  PWL(0 0 70p 0.7 105p 0.7 145p 0 200p 0 250p 0.7 320p 0.7 350p 0 400p 0) r=0
Vshort short 0 PULSE(0 0.5 0 50p 30p 70p 200p)
Vflat  flat 0  0.35
Ra     a    0  1k
Rb     b    0  1k
Rc     c    0  1k
Rshort short 0 1k
Rflat  flat 0  1k

.control
tran 0.5p 2n 0 0.5p
let failures = 0
let vd = 0.7
let per = 200p
let tfrom = 10p
let ncyc = 4

* ------------------------------------------------------------------------------------------
* Case 1, one trapezoid
* ------------------------------------------------------------------------------------------
let bad = 0
set edge_node = "v(a)"
set edge_supply = "va"
.endc
.include ../../bench/clock_edges.inc
.control
let want = vector(8)
let got  = vector(8)
let want[0] = 30p
let got[0]  = edge_rise
let want[1] = 18p
let got[1]  = edge_fall
let want[2] = 55
let got[2]  = edge_duty_min
let want[3] = 55
let got[3]  = edge_duty_max
let want[4] = 0.7
let got[4]  = edge_top
let want[5] = 0.385e-3*0.7
let got[5]  = edge_power
let want[6] = 25p
let got[6]  = edge_start
let want[7] = 825p
let got[7]  = edge_end
let k = 0
while k < 8
  if abs(got[k] - want[k]) > 1e-3*abs(want[k])
    let failures = failures + 1
    let g = got[k]
    let w = want[k]
    echo "case 1 figure $&k: got $&g, want $&w"
  end
  let k = k + 1
end
if abs(edge_bottom) > 1e-6 or bad > 0
  let failures = failures + 1
  echo "case 1: wrong low level or a clean clock flagged as bad"
end
.endc

* ==========================================================================================
* Case 2, unequal cycles in both orders
* ==========================================================================================
.control
let order = 0
while order < 2
  let bad = 0
  if order = 0
    set edge_node = "v(b)"
    set edge_supply = "vb"
  else
    set edge_node = "v(c)"
    set edge_supply = "vc"
  end
.endc
.include ../../bench/clock_edges.inc
.control
  let want = vector(5)
  let got  = vector(5)
  let want[0] = 42p
  let got[0]  = edge_rise
  let want[1] = 24p
  let got[1]  = edge_fall
  let want[2] = 100*90/190
  let got[2]  = edge_duty_min
  let want[3] = 100*110/210
  let got[3]  = edge_duty_max
  let want[4] = 0.35e-3*0.7
  let got[4]  = edge_power
  let k = 0
  while k < 5
    if abs(got[k] - want[k]) > 1e-3*abs(want[k])
      let failures = failures + 1
      let g = got[k]
      let w = want[k]
      echo "case 2 order $&order figure $&k: got $&g, want $&w"
    end
    let k = k + 1
  end
  if bad > 0
    let failures = failures + 1
    echo "case 2 order $&order: a clean clock flagged as bad"
  end
  let order = order + 1
end
.endc

* ==========================================================================================
* Case 3, garbled inputs must be flagged
* ==========================================================================================
* A clock short of 80 %, a flat node, and a clock at twice the period given.
.control
let bad = 0
set edge_node = "v(short)"
set edge_supply = "vshort"
.endc
.include ../../bench/clock_edges.inc
.control
if bad = 0 or edge_rise > 0
  let failures = failures + 1
  echo "case 3: a clock short of 80 % is not flagged"
end
let bad = 0
set edge_node = "v(flat)"
set edge_supply = "vflat"
.endc
.include ../../bench/clock_edges.inc
.control
if bad = 0 or edge_duty_min > 0
  let failures = failures + 1
  echo "case 3: a flat node is not flagged"
end
let bad = 0
let per = 100p
set edge_node = "v(a)"
set edge_supply = "va"
.endc
.include ../../bench/clock_edges.inc
.control
if bad = 0 or edge_power > 0
  let failures = failures + 1
  echo "case 3: a clock at twice the period is not flagged"
end
echo "clock_edges failures = $&failures"
.endc
.end
