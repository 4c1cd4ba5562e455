* ------------------------------------------------------------------------------------------
* ring_bands.inc : range, steps and overlap of the ring's bands
* ------------------------------------------------------------------------------------------

* Takes flo and fhi, each band's frequency at 0.20 and 0.50 V in Hz, and the error count bad.
* A band that does not rise from 0.20 to 0.50 V, or a band below the one under it, counts as
* an error. The band nearest 5 GHz is the one whose geometric mean of the two ends is nearest.
.control
let fmin  = 1e12
let fmax  = 0
let ovmin = 10
let stmin = 100
let stmax = -100
let bnear = -1
let dnear = 1e12
let chmin = 1e12
let nhold = 0
let b = 0
while b < 16
  if flo[b] <= 0 or fhi[b] <= flo[b]
    let bad = bad + 1
    echo "ring: band $&b does not rise over the window"
  end
  if flo[b] < fmin
    let fmin = flo[b]
  end
  if fhi[b] > fmax
    let fmax = fhi[b]
  end
  let fmid = sqrt(abs(flo[b]*fhi[b]))
  if abs(fmid - 5e9) < dnear
    let dnear = abs(fmid - 5e9)
    let bnear = b
  end
  if flo[b] <= 4.975e9 and fhi[b] >= 5e9
    let ch = (fhi[b] - flo[b])/0.3
    let nhold = nhold + 1
    if ch < chmin
      let chmin = ch
    end
  end
  let ok = 0
  if b < 15
    if flo[b] > 0 and fhi[b] > 0 and fhi[b + 1] > flo[b + 1] and flo[b + 1] > 0
      let ok = 1
    end
  end
  if ok = 1
    let slo = 100*(flo[b + 1]/flo[b] - 1)
    let shi = 100*(fhi[b + 1]/fhi[b] - 1)
    if slo < stmin
      let stmin = slo
    end
    if shi < stmin
      let stmin = shi
    end
    if slo > stmax
      let stmax = slo
    end
    if shi > stmax
      let stmax = shi
    end
    let ov = (fhi[b] - flo[b + 1])/(fhi[b + 1] - flo[b + 1])
    if ov < ovmin
      let ovmin = ov
    end
  end
  let b = b + 1
end
if stmin <= 0
  let bad = bad + 1
  echo "ring: a band lies below the one under it"
end
if nhold = 0
  let bad = bad + 1
  echo "ring: no band holds both lock points"
end
let cover = 0
if fmin > 0
  let cover = fmax/fmin
end
.endc
