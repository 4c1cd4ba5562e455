ring figures : known answers for the ring bench's band and curve figures
* ------------------------------------------------------------------------------------------
* ring_figures.sp : known-answer cases for ring_bands.inc and ring_curve.inc
* ------------------------------------------------------------------------------------------

* Run from anywhere with ngspice -b. The last line is "ring_figures failures = N".
V1     one    0  1
R1     one    0  1k

* ==========================================================================================
* Case 1, geometric bank and a parabola above its chord
* ==========================================================================================
* Bands 6 % apart, each 13 % wide: steps 6.000 %, overlap 0.07/(1.06*0.13), band 8 nearest
* 5 GHz, bands 7 and 8 hold the lock points. The curve 5 GHz + 2.5 GHz/V (v - 0.35)
* + 2 GHz/V^2 (v - 0.35)^2 has the chord 2.5 GHz/V, slopes 0.792 to 1.208 of it and a bow of
* 18.0 mV at 5.000 GHz.
.control
op
let failures = 0
let bad  = 0
let flo  = vector(16)
let fhi  = vector(16)
let b = 0
while b < 16
  let flo[b] = 3e9*1.06^b
  let fhi[b] = 1.13*flo[b]
  let b = b + 1
end
let fcur = vector(7)
let k = 0
while k < 7
  let u = 0.05*k - 0.15
  let fcur[k] = 5e9 + 2.5e9*u + 2e9*u*u
  let k = k + 1
end
.endc
.include ../../bench/ring_bands.inc
.include ../../bench/ring_curve.inc
.control
let want = vector(12)
let got  = vector(12)
let want[0]  = 3e9
let got[0]   = fmin
let want[1]  = 8.124332e9
let got[1]   = fmax
let want[2]  = 0.5079826
let got[2]   = ovmin
let want[3]  = 6
let got[3]   = stmin
let want[4]  = 6
let got[4]   = stmax
let want[5]  = 8
let got[5]   = bnear
let want[6]  = 1.9547193e9
let got[6]   = chmin
let want[7]  = 2.5e9
let got[7]   = chord
let want[8]  = 0.792
let got[8]   = srmin
let want[9]  = 1.208
let got[9]   = srmax
let want[10] = 18.0
let got[10]  = bow
let want[11] = 2.7081108
let got[11]  = cover
let k = 0
while k < 12
  if abs(got[k] - want[k]) > 1e-4*abs(want[k])
    let failures = failures + 1
    let g = got[k]
    let w = want[k]
    echo "case 1 figure $&k: got $&g, want $&w"
  end
  let k = k + 1
end
if bad > 0
  let failures = failures + 1
  echo "case 1: clean input flagged as bad"
end
.endc

* ==========================================================================================
* Case 2, one wide step low in the bank and a parabola below its chord
* ==========================================================================================
* Band 3 is 7 % above band 2 and every later band moves with it. The curve bends down and
* crosses 4.975 GHz at mid, so the largest slope is now at 0.22 V and the larger bow is at
* 4.975 GHz.
.control
let bad = 0
let b = 0
while b < 16
  let flo[b] = 3e9*1.06^b
  if b > 2
    let flo[b] = flo[b]*1.07/1.06
  end
  let fhi[b] = 1.13*flo[b]
  let b = b + 1
end
let k = 0
while k < 7
  let u = 0.05*k - 0.15
  let fcur[k] = 4.975e9 + 2.5e9*u - 2e9*u*u
  let k = k + 1
end
.endc
.include ../../bench/ring_bands.inc
.include ../../bench/ring_curve.inc
.control
let want = vector(5)
let got  = vector(5)
let want[0] = 7
let got[0]  = stmax
let want[1] = 6
let got[1]  = stmin
let want[2] = 0.4313444
let got[2]  = ovmin
let want[3] = 1.208
let got[3]  = srmax
let want[4] = 18.0
let got[4]  = bow
let k = 0
while k < 5
  if abs(got[k] - want[k]) > 1e-4*abs(want[k])
    let failures = failures + 1
    let g = got[k]
    let w = want[k]
    echo "case 2 figure $&k: got $&g, want $&w"
  end
  let k = k + 1
end
if bad > 0
  let failures = failures + 1
  echo "case 2: clean input flagged as bad"
end
.endc

* ==========================================================================================
* Case 3, the same wide step high in the bank
* ==========================================================================================
.control
let bad = 0
let b = 0
while b < 16
  let flo[b] = 3e9*1.06^b
  if b > 12
    let flo[b] = flo[b]*1.07/1.06
  end
  let fhi[b] = 1.13*flo[b]
  let b = b + 1
end
.endc
.include ../../bench/ring_bands.inc
.control
if abs(stmax - 7) > 1e-3 or abs(ovmin - 0.4313444) > 1e-4
  let failures = failures + 1
  echo "case 3: the wide step high in the bank is missed"
end
.endc

* ==========================================================================================
* Case 4, garbled inputs must be flagged
* ==========================================================================================
* A band that failed to measure, a band that falls over the window, and a curve that stalls.
.control
let bad = 0
let b = 0
while b < 16
  let flo[b] = 3e9*1.06^b
  let fhi[b] = 1.13*flo[b]
  let b = b + 1
end
let flo[5] = 0
.endc
.include ../../bench/ring_bands.inc
.control
if bad = 0
  let failures = failures + 1
  echo "case 4: a missing band frequency is not flagged"
end
let bad = 0
let flo[5] = 3e9*1.06^5
let fhi[9] = 0.9*flo[9]
.endc
.include ../../bench/ring_bands.inc
.control
if bad = 0
  let failures = failures + 1
  echo "case 4: a falling band is not flagged"
end
let bad = 0
let fcur[4] = fcur[3]
.endc
.include ../../bench/ring_curve.inc
.control
if bad = 0
  let failures = failures + 1
  echo "case 4: a stalled curve is not flagged"
end
echo "ring_figures failures = $&failures"
.endc

.end
