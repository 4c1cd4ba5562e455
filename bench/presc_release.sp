presc release bench
* ------------------------------------------------------------------------------------------------
* presc_release.sp : prescaler's first div cycle against release phase
* ------------------------------------------------------------------------------------------------
* rshunt gives the operating point a path at -40 C, where the off devices leak too little for it
.options method=trap klu rshunt=1e10
.csparam vddc={vdd}
.param fclk=5e9 per={1/fclk} mcv=0
.csparam period={per}

* supplies
Vsup    vdd     0       {vdd}
Vpre    vddp    0       {vdd}

* ring tap stand-in into the buffer, the driver's input as its other load
Vclk    src     0       PULSE(0 {vdd} 0 15p 15p {per/2-15p} {per})
Rsrc    src     in      100
Cin     in      0       {cwire}
Xbuf    in      clk     vdd     vdd     0       buf
Cdrv    clk     0       1f

* logic outputs through 2 kohm, rst's waveform set by the control block
Ven     en_s    0       PWL(0 0 {per} 0 {per+20p} {vdd})
Ren     en_s    en      2k
Vrst    rst_s   0       PWL(0 {vdd} 1 {vdd})
Rrst    rst_s   rst     2k
Vmc     mc_s    0       {mcv*vdd}
Rmc     mc_s    mc      2k
Cen     en      0       {cwire}
Crst    rst     0       {cwire}
Cmc     mc      0       {cwire}

* device under test, div into the phase detector and a logic input, cnt into the counter
Xdut    clk     mc      en      rst     div     cnt     vddp    0       presc
Cdiv    div     0       3f
Ccnt    cnt     0       2f

.control
* Each run releases the prescaler once in every slot of 28 clk periods and asserts rst again 22.5
* periods after the release, which leaves at least 3.5 periods of reset before the next release.
* The divide-by-2 runs throughout, so the phases span one period of h, which holds two clk
* periods. The phase is read from the release's own crossing at the rst pin, against the clk
* rise that starts a rise of h. The step bound is the prescaler bench's at 5 GHz.
* Run 0 and 1 sweep 48 phases with mc low and high. Every boundary between neighbouring phases
* whose count or first div edge differs is then bisected four times, all boundaries of one mc
* level in one run a step, to a sixteenth of the sweep's step.
let vh = 0.5*vddc
let per = period
let span = 2*per
let nph = 48
let slot = 28*per
let tlow = 22.5*per
let tfirst = 8*per
let maxb = 16
let tmax0 = per/(ceil(per/3.27p - 0.3) + 0.3)

* sweep results, index mc*nph + phase
let sweep_phase = vector(2*nph)
let sweep_count = vector(2*nph)
let sweep_class = vector(2*nph)
let sweep_latency = vector(2*nph)
let sweep_margin = vector(2*nph)
* boundaries, index mc*maxb + boundary
let nb = vector(2)
let blo = vector(2*maxb)
let bhi = vector(2*maxb)
let bclo = vector(2*maxb)
let bchi = vector(2*maxb)
let bcountlo = vector(2*maxb)
let bcounthi = vector(2*maxb)
let bwrap = vector(2*maxb)
* one run's results, index slot
let run_phase = vector(nph)
let run_count = vector(nph)
let run_class = vector(nph)
let run_latency = vector(nph)
let run_margin = vector(nph)
let release = vector(nph)
let unmeasured = 0
let short_runs = 0

let step = 0
while step < 5
  let m = 0
  while m < 2
    * ------------------------------------------------------------------------------------------
    * release phases of this run
    * ------------------------------------------------------------------------------------------
    let np = 0
    if step = 0
      let np = nph
      let j = 0
      while j < nph
        let release[j] = j*span/nph
        let j = j + 1
      end
    else
      let np = nb[m]
      let j = 0
      while j < np
        let release[j] = 0.5*(blo[m*maxb + j] + bhi[m*maxb + j])
        let j = j + 1
      end
    end

    if np > 0
      * ----------------------------------------------------------------------------------------
      * rst waveform and transient
      * ----------------------------------------------------------------------------------------
      let wave = vector(8*np + 2)
      let wave[0] = 0
      let wave[1] = vddc
      let j = 0
      while j < np
        let tj = tfirst + j*slot + release[j]
        let wave[8*j + 2] = tj
        let wave[8*j + 3] = vddc
        let wave[8*j + 4] = tj + 20p
        let wave[8*j + 5] = 0
        let wave[8*j + 6] = tj + tlow
        let wave[8*j + 7] = 0
        let wave[8*j + 8] = tj + tlow + 20p
        let wave[8*j + 9] = vddc
        let j = j + 1
      end
      let tstop = tfirst + (np - 1)*slot + release[np - 1] + tlow
      let tmax = tmax0
      alterparam mcv = $&m
      reset
      alter @vrst[pwl] = wave
      let tend = 0
      let tries = 0
      while tend < 0.999*tstop and tries < 3
        tran 1p $&tstop 0 $&tmax
        let tlast = time[length(time)-1]
        set stl = "$&tlast"
        set runplot = "$curplot"
        setplot const
        let tend = $stl
        let tries = tries + 1
        let tmax = 0.83*tmax
      end
      if tend < 0.999*tstop
        let short_runs = short_runs + 1
        echo "error: run stopped at $&tend s of $&tstop s"
      end
      setplot $runplot

      * ----------------------------------------------------------------------------------------
      * each slot, from the release at the rst pin
      * ----------------------------------------------------------------------------------------
      * The reference is a clk rise followed within one period by a rise of h.
      let c0 = -1
      let hr = -1
      meas tran c0 when v(clk)=$&vh rise=1 td=$&tfirst
      meas tran hr when v(xdut.h)=$&vh rise=1 td=$&c0
      if hr - c0 > per
        let c0 = c0 + per
      end
      let j = 0
      while j < np
        let tj = tfirst + j*slot + release[j]
        let trl = -1
        let d1 = -1
        let d2 = -1
        let tr = -1
        let hn = -1
        meas tran trl when v(rst)=$&vh fall=1 td=$&tj
        meas tran d1 when v(div)=$&vh rise=1 td=$&trl
        meas tran d2 when v(div)=$&vh rise=2 td=$&trl
        meas tran tr when v(xdut.r)=$&vh fall=1 td=$&tj
        * The rise of h is searched from one clk period before r's fall, since a meas from r's
        * own fall can place a rise within a picosecond of it before the start.
        let hs = tr - per
        meas tran hn when v(xdut.h)=$&vh rise=1 td=$&hs
        let ok = 1
        if c0 < 0 or hr < 0 or trl < tj or d1 < trl or d2 < d1 or tr < tj or hn < 0
          let ok = 0
        end
        if d2 > tj + tlow
          let ok = 0
        end
        let ph = trl - c0 - span*floor((trl - c0)/span)
        let count = -1
        let cls = -1
        let lat = -1
        let mar = -1
        if ok = 1
          let count = (d2 - d1)/per
          let nexp = 16 + m
          let wrong = 0
          if abs(count - nexp) > 0.2
            let wrong = 1
          end
          * first div edge in clk periods from the slot's start, a whole number between slots
          let cls = 1000*wrong + floor((d1 - tfirst - j*slot)/per + 0.5)
          let lat = d1 - trl
          let mar = abs(hn - tr)
          if span - mar < mar
            let mar = span - mar
          end
        end
        set sph = "$&ph"
        set sco = "$&count"
        set scl = "$&cls"
        set sla = "$&lat"
        set sma = "$&mar"
        setplot const
        let run_phase[j] = $sph
        let run_count[j] = $sco
        let run_class[j] = $scl
        let run_latency[j] = $sla
        let run_margin[j] = $sma
        if $sco < 0
          let unmeasured = unmeasured + 1
          echo "error: release $&j of mc $&m not measured"
        end
        setplot $runplot
        let j = j + 1
      end
      setplot const
      destroy all

      * ----------------------------------------------------------------------------------------
      * sweep: keep every phase and find the boundaries
      * ----------------------------------------------------------------------------------------
      if step = 0
        let j = 0
        while j < nph
          let sweep_phase[m*nph + j] = run_phase[j]
          let sweep_count[m*nph + j] = run_count[j]
          let sweep_class[m*nph + j] = run_class[j]
          let sweep_latency[m*nph + j] = run_latency[j]
          let sweep_margin[m*nph + j] = run_margin[j]
          let j = j + 1
        end
        * The wrap from the last phase to the first compares the counts alone, as the first div
        * edge there moves to the next h period.
        let nbm = 0
        let j = 0
        while j < nph
          let k = j + 1
          let cla = run_class[j]
          let clb = 0
          let differ = 0
          if k < nph
            let clb = run_class[k]
            if cla ne clb
              let differ = 1
            end
          else
            let k = 0
            let clb = run_class[k]
            if floor(cla/1000) ne floor(clb/1000)
              let differ = 1
            end
          end
          if cla < 0 or clb < 0
            let differ = 0
          end
          if differ = 1 and nbm < maxb
            let blo[m*maxb + nbm] = release[j]
            let bhi[m*maxb + nbm] = release[j] + span/nph
            let bclo[m*maxb + nbm] = cla
            let bchi[m*maxb + nbm] = clb
            let bcountlo[m*maxb + nbm] = run_count[j]
            let bcounthi[m*maxb + nbm] = run_count[k]
            let bwrap[m*maxb + nbm] = 0
            if k = 0
              let bwrap[m*maxb + nbm] = 1
            end
            let nbm = nbm + 1
          end
          let j = j + 1
        end
        let nb[m] = nbm
      else
        * ------------------------------------------------------------------------------------
        * bisection step, the wrap's upper side compared by count alone
        * ------------------------------------------------------------------------------------
        let j = 0
        while j < np
          let b = m*maxb + j
          let same = 0
          if run_class[j] = bclo[b]
            let same = 1
          end
          if bwrap[b] = 1 and floor(run_class[j]/1000) = floor(bclo[b]/1000)
            let same = 1
          end
          if run_class[j] < 0
            let same = -1
          end
          if same = 1
            let blo[b] = release[j]
            let bcountlo[b] = run_count[j]
          end
          if same = 0
            let bhi[b] = release[j]
            let bchi[b] = run_class[j]
            let bcounthi[b] = run_count[j]
          end
          let j = j + 1
        end
      end
    end
    let m = m + 1
  end
  let step = step + 1
end

* ------------------------------------------------------------------------------------------------
* results
* ------------------------------------------------------------------------------------------------
let wrong_low = 0
let wrong_high = 0
let latency_min = 1
let latency_max = -1
let margin_min = 1
let j = 0
while j < nph
  let p = sweep_phase[j]*1e12
  let pc = p - 200*floor(p/200)
  let n0 = sweep_count[j]
  let n1 = sweep_count[nph + j]
  let l0 = sweep_latency[j]*1e12
  let l1 = sweep_latency[nph + j]*1e12
  let g0 = sweep_margin[j]*1e12
  let g1 = sweep_margin[nph + j]*1e12
  echo "phase $&p ps ($&pc ps after a clk rise): first cycle $&n0 and $&n1, latency $&l0 and $&l1 ps, margin $&g0 and $&g1 ps"
  if abs(n0 - 16) > 0.2
    let wrong_low = wrong_low + 1
  end
  if abs(n1 - 17) > 0.2
    let wrong_high = wrong_high + 1
  end
  let k = 0
  while k < 2
    let l = sweep_latency[k*nph + j]
    let g = sweep_margin[k*nph + j]
    if l > 0 and l < latency_min
      let latency_min = l
    end
    if l > latency_max
      let latency_max = l
    end
    if l > 0 and g < margin_min
      let margin_min = g
    end
    let k = k + 1
  end
  let j = j + 1
end

* boundaries in the measured phase, from the offset of the sweep's first release
let m = 0
while m < 2
  let offset = sweep_phase[m*nph]
  let b = 0
  while b < nb[m]
    let i = m*maxb + b
    let lo = blo[i] + offset
    let lo = (lo - span*floor(lo/span))*1e12
    let hi = lo + (bhi[i] - blo[i])*1e12
    let nlo = bcountlo[i]
    let nhi = bcounthi[i]
    let elo = bclo[i] - 1000*floor(bclo[i]/1000)
    let ehi = bchi[i] - 1000*floor(bchi[i]/1000)
    echo "boundary, mc $&m: phase $&lo to $&hi ps, first cycle $&nlo to $&nhi, first div edge $&elo to $&ehi clk periods into the slot"
    let b = b + 1
  end
  let m = m + 1
end

let wrong_phases_mc_low = wrong_low
let wrong_phases_mc_high = wrong_high
let wrong_phases = wrong_low + wrong_high
let latency_min_ps = latency_min*1e12
let latency_max_ps = latency_max*1e12
let margin_min_ps = margin_min*1e12
if latency_max < 0
  let latency_min_ps = -1
end
echo "wrong_phases_mc_low = $&wrong_phases_mc_low"
echo "wrong_phases_mc_high = $&wrong_phases_mc_high"
echo "wrong_phases = $&wrong_phases"
echo "unmeasured_phases = $&unmeasured"
echo "short_runs = $&short_runs"
echo "latency_min_ps = $&latency_min_ps"
echo "latency_max_ps = $&latency_max_ps"
echo "margin_min_ps = $&margin_min_ps"
rusage time
.endc
.end
