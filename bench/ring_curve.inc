* ------------------------------------------------------------------------------------------
* ring_curve.inc : chord, slope and bow of one band's curve
* ------------------------------------------------------------------------------------------

* Takes fcur, the frequency in Hz at 0.20 to 0.50 V in steps of 50 mV, and the error count
* bad. The local slope is that of the parabola through three neighbouring points, taken at
* 0.22, 0.25 to 0.45 and 0.48 V, against the chord from 0.20 to 0.50 V. The bow is the
* distance in vctrl between that parabola and the chord at 5.000 and 4.975 GHz.
.control
let h     = 0.05
let chord = (fcur[6] - fcur[0])/0.3
let k = 0
while k < 6
  if fcur[k] <= 0 or fcur[k + 1] <= fcur[k]
    let bad = bad + 1
    echo "ring: the curve does not rise at point $&k"
  end
  let k = k + 1
end
let vs    = vector(7)
let vs[0] = 0.22
let vs[1] = 0.25
let vs[2] = 0.30
let vs[3] = 0.35
let vs[4] = 0.40
let vs[5] = 0.45
let vs[6] = 0.48
let srmin = 10
let srmax = -10
let j = 0
while j < 7
  let k = j - 1
  if j = 0
    let k = 0
  end
  if j = 6
    let k = 4
  end
  let x0 = 0.2 + h*k
  let a  = (fcur[k + 1] - fcur[k])/h
  let c  = (fcur[k + 2] - 2*fcur[k + 1] + fcur[k])/(2*h*h)
  let sl = a + c*(2*vs[j] - 2*x0 - h)
  let sr = sl/chord
  if sr < srmin
    let srmin = sr
  end
  if sr > srmax
    let srmax = sr
  end
  let j = j + 1
end

* lock points, Newton steps on the parabola from the straight-line guess
let bow   = -1
let ftarg = vector(2)
let ftarg[0] = 5e9
let ftarg[1] = 4.975e9
let nlock = 0
let j = 0
while j < 2
  let ft = ftarg[j]
  let k = 0
  while k < 6
    if fcur[k] <= ft and fcur[k + 1] > ft
      let m = k
      if m > 4
        let m = 4
      end
      let x0 = 0.2 + h*m
      let a  = (fcur[m + 1] - fcur[m])/h
      let c  = (fcur[m + 2] - 2*fcur[m + 1] + fcur[m])/(2*h*h)
      let vcur = 0.2 + h*k + h*(ft - fcur[k])/(fcur[k + 1] - fcur[k])
      let it = 0
      while it < 6
        let pv = fcur[m] + a*(vcur - x0) + c*(vcur - x0)*(vcur - x0 - h)
        let dp = a + c*(2*vcur - 2*x0 - h)
        let vcur = vcur - (pv - ft)/dp
        let it = it + 1
      end
      let vchd = 0.2 + (ft - fcur[0])/chord
      let bw = abs(vcur - vchd)*1e3
      if bw > bow
        let bow = bw
      end
      let nlock = nlock + 1
    end
    let k = k + 1
  end
  let j = j + 1
end
if nlock < 2
  let bad = bad + 1
  echo "ring: the curve does not hold both lock points"
end
.endc
