* ------------------------------------------------------------------------------------------
* ring_sweep.inc : band ends and the sweep through every band
* ------------------------------------------------------------------------------------------

.control
let nb    = 16
let flo   = vector(16)
let fhi   = vector(16)
let bad   = 0
let b     = 0
let vddv  = 0

* ------------------------------------------------------------------------------------------
* Band ends
* ------------------------------------------------------------------------------------------
* Band 0 alone gives the lowest frequency, which sets the windows of the sweep. The sweep
* then steps down through the bands in one run, all at 0.20 V and then all at 0.50 V, and
* times one period in each slot once the ring has settled. A band change leaves the ring up
* to 1.7 % off after 0.25 ns and 0.2 % off after 0.45 ns, so a slot waits 0.7 ns. Stepping up
* through the bands left band 3 1 % slow after 0.7 ns, and stepping vctrl down 0.15 % fast.
* The one vctrl step, up and with the jump from band 0 to band 15, waits 2 ns. Started in
* band 15, the ring still runs 0.3 % slow 3.4 ns after it starts, so the first slot begins
* 2 ns later than that.
let f0 = 0
let tw0 = 0.5e-9 + 3/2e9
let tstop = tw0 + 2.2/2e9
reset
tran 3p $&tstop 0 3p
let vm = v(vddb)[0]/2
let vddv = v(vddb)[0]
let t1 = -1
let t2 = -1
meas tran t1 when v(clk)=vm rise=1 td=$&tw0
meas tran t2 when v(clk)=vm rise=2 td=$&tw0
if t1 > 0 and t2 > t1
  let f0 = 1/(t2 - t1)
else
  let bad = bad + 1
  let f0 = 2e9
end
destroy all

* slot times
* A slot times one period from the first crossing of the ring's output either way, so its
* window holds 1.8 periods of band 0 shortened by 3.5 % a band, under the least band step
* met at any corner (4.4 %). A band whose third crossing misses its window counts as an
* error.
let nslot = 2*nb
let bslot = vector(32)
let vslot = vector(32)
let tslot = vector(33)
let topen = vector(32)
let winb  = vector(16)
let winb[0] = 1.8/f0
let b = 1
while b < nb
  let winb[b] = winb[b - 1]/1.035
  let b = b + 1
end
let tslot[0] = 3.5e-9 + 3/f0
let k = 0
while k < nslot
  let bslot[k] = nb - 1 - (k - nb*floor(k/nb))
  let vslot[k] = floor(k/nb)
  let b = bslot[k]
  let topen[k] = tslot[k] + 0.7e-9
  if k = nb
    let topen[k] = tslot[k] + 2e-9
  end
  let tslot[k + 1] = topen[k] + winb[b]
  let k = k + 1
end

* band bits and vctrl as PWL lists, 20 ps edges at the slot starts
compose pow2 values 1 2 4 8 16
let n = 0
let b = bslot[0]
let hold = vector(4)
while n < 4
  let hold[n] = vddv*(floor(b/pow2[n]) - 2*floor(b/pow2[n + 1]))
  let n = n + 1
end
let h0 = hold[0]
let h1 = hold[1]
let h2 = hold[2]
let h3 = hold[3]
set pwl0 = ( 0 $&h0 )
set pwl1 = ( 0 $&h1 )
set pwl2 = ( 0 $&h2 )
set pwl3 = ( 0 $&h3 )
set pwlv = ( 0 0.2 )
let k = 1
while k < nslot
  let b  = bslot[k]
  let ta = tslot[k]
  let tb = tslot[k] + 20e-12
  if vslot[k] ne vslot[k - 1]
    let vfrom = 0.2 + 0.3*vslot[k - 1]
    let vto   = 0.2 + 0.3*vslot[k]
    set pwlv = ( $pwlv $&ta $&vfrom $&tb $&vto )
  end
  let n = 0
  while n < 4
    let now  = vddv*(floor(b/pow2[n]) - 2*floor(b/pow2[n + 1]))
    let last = hold[n]
    if now ne last
      if n = 0
        set pwl0 = ( $pwl0 $&ta $&last $&tb $&now )
      end
      if n = 1
        set pwl1 = ( $pwl1 $&ta $&last $&tb $&now )
      end
      if n = 2
        set pwl2 = ( $pwl2 $&ta $&last $&tb $&now )
      end
      if n = 3
        set pwl3 = ( $pwl3 $&ta $&last $&tb $&now )
      end
    end
    let hold[n] = now
    let n = n + 1
  end
  let k = k + 1
end

* The top band runs near 2.7 times band 0, so the step gives it 50 points a period.
let tstop = tslot[nslot]
let tstep = 1/(50*2.7*f0)
if tstep > 4e-12
  let tstep = 4e-12
end
rusage time
reset
alter @vbase[pwl] = [ $pwlv ]
alter @vb0[pwl] = [ $pwl0 ]
alter @vb1[pwl] = [ $pwl1 ]
alter @vb2[pwl] = [ $pwl2 ]
alter @vb3[pwl] = [ $pwl3 ]
tran $&tstep $&tstop 0 $&tstep
let vm = v(vddb)[0]/2
let k = 0
while k < nslot
  let b = bslot[k]
  let tw0 = topen[k]
  let tend = tslot[k + 1]
  let t2 = -1
  let dt = -1
  meas tran t2 when v(ring)=vm cross=3 td=$&tw0
  meas tran dt trig v(ring) val=$&vm cross=1 td=$&tw0 targ v(ring) val=$&vm cross=3 td=$&tw0
  if dt > 0 and t2 > 0 and t2 < tend
    if vslot[k] = 0
      let flo[b] = 1/dt
    else
      let fhi[b] = 1/dt
    end
  else
    let bad = bad + 1
  end
  let k = k + 1
end
let b = 0
while b < nb
  let fg0 = flo[b]/1e9
  let fg1 = fhi[b]/1e9
  echo "ftable $&b 0.2 $&fg0"
  echo "ftable $&b 0.5 $&fg1"
  let b = b + 1
end
destroy all

.endc
