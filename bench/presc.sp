presc bench
* ------------------------------------------------------------------------------------------------
* presc.sp : prescaler range, moduli, power and mc window
* ------------------------------------------------------------------------------------------------
* rshunt gives the operating point a path at -40 C, where the off devices leak too little for it
.options method=trap klu rshunt=1e10
.csparam vddc={vdd}
* Release four cycles in, after three of the divide-by-2, the same parity as any longer settle
.param fclk=5e9 per={1/fclk} trel={4*per}
.param tmc1={trel+21*per} tmc2={trel+37*per} tmc3={trel+54*per}

* supplies, the prescaler's own for its power
Vsup    vdd     0       {vdd}
Vpre    vddp    0       {vdd}

* the ring's edges, levels, duty and output resistance at the corner and temperature, into the
* buffer, which drives the prescaler and the driver as the loop wires them
.include $ROOT/bench/ring_source.inc
Xring   ring    0       ring_source     fclk={fclk}
Cring   ring    0       {cwire}
Xbuf    ring    clk     vdd     vdd     0       buf
Xdrv    clk     out     vdd     vdd     0       drv
Cclk    clk     0       {cwire}
Cphy    out     0       20f

* enable, reset release, and mc changed by the logic two to three cycles after each div edge
Ven     en      0       PWL(0 0 {per} 0 {per+20p} {vdd})
Vrst    rst     0       PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)
Vmc     mc      0       PWL(0 {vdd} {tmc1} {vdd} {tmc1+20p} 0 {tmc2} 0 {tmc2+20p} {vdd}
+                           {tmc3} {vdd} {tmc3+20p} 0)

* device under test, div into the phase detector and a logic input, cnt into the counter
Xdut    clk     mc      en      rst     div     cnt     vddp    0       presc
Cdiv    div     0       3f
Ccnt    cnt     0       2f

.control
* Every figure lives in the const plot, a run's own vectors die with its plot. The maximum step
* is the largest under 3.27 ps that is kept 0.3 steps off a whole fraction of the clock period,
* where ngspice met a time step too small. The buffer's output edges hardly change with
* frequency, so the step is not scaled with the period. A run that still stops short is repeated
* with a smaller step, although the sign-off then voids the run for the abort.
* Below 5 GHz the ring-like source's slow edges stopped every run at 3.5 GHz, tt/-40 C, on a
* time step too small at node ring, with a cap of 20.3 steps a period and chgtol at 0.1 fC or at
* its default, with 40.3 steps a period, with gear and without KLU. A 5 ps cap stopped twice
* before its retries finished, and 4 ps passed, so the 3.27 ps cap now holds at every frequency.
let vh = 0.5*vddc
* The grid holds the rows' own points (3.5 and 6.5 GHz), the sweep's ends (3.0 and 7.0 GHz) and
* the divide-by-2's 10 GHz, above the ring's top band, and no more, for CI time.
compose fl values 5.0 6.5 7.0 10.0 3.5 3.0
let nf = length(fl)
let fmax_ghz = -1
let fmin_ghz = -1
let div2_fmax_ghz = -1
let power_mw = -1
let up45 = 1
let up2 = 1
let down45 = 1
let top45 = 7.0
let d1_5 = -1
let d2_5 = -1
let s1 = -1
let s3 = -1
let mc_window_lo_cycles = -1
let mc_window_hi_cycles = -1
let i = 0

* ------------------------------------------------------------------------------------------------
* frequency sweep, upwards from 5 GHz and then downwards, each side up to its first failure
* ------------------------------------------------------------------------------------------------
* mc is 1, 0, 1, 0 over four div cycles, so both moduli run in both loops of the 4/5 stage.
* Above top45 only the divide-by-2 is checked.
while i < nf
  let fg = fl[i]
  let up = fg gt 4.9
  let run45 = up*up45 + (1-up)*down45
  if fg gt top45
    let run45 = 0
  end
  let run2 = up*up2
  if run45 + run2 > 0
    let f = fg*1e9
    let per = 1/f
    * d5 comes 72.5 cycles in, as the release waits for a fall of h
    let tstop = 75*per
    if run45 = 0
      let tstop = 31*per
    end
    let tmax = per/(ceil(per/3.27p - 0.3) + 0.3)
    alterparam fclk = $&f
    rusage time
    reset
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
    setplot $runplot
    let ok45 = 0
    let pw = -1
    if run45 = 1
      let d1 = -1
      let d5 = -1
      meas tran d1 when v(div)=$&vh rise=1
      meas tran d2 when v(div)=$&vh rise=2
      meas tran d3 when v(div)=$&vh rise=3
      meas tran d4 when v(div)=$&vh rise=4
      meas tran d5 when v(div)=$&vh rise=5
      if d1 > 0 and d5 > 0
        let n1 = (d2-d1)/per
        let n2 = (d3-d2)/per
        let n3 = (d4-d3)/per
        let n4 = (d5-d4)/per
        echo "  div periods in clk cycles $&n1 $&n2 $&n3 $&n4"
        let e1 = abs(n1-17) + abs(n2-16) + abs(n3-17) + abs(n4-16)
        if e1 < 0.8
          let ok45 = 1
          let tc1 = -1
          let tc3 = -1
          meas tran tc1 when v(xdut.c)=$&vh rise=1
          meas tran tc3 when v(xdut.c)=$&vh rise=2
          let sa = (tc1-d1)/per
          let sb = (tc3-d3)/per
          let iav = 1
          meas tran iav avg i(vpre) from=$&d1 to=$&d5
          if iav < 0
            let pw = -iav*vddc*1e3
          end
        end
      end
    end
    let c1 = -1
    let c2 = -1
    meas tran c1 when v(cnt)=$&vh rise=4
    meas tran c2 when v(cnt)=$&vh rise=14
    let ok2 = 0
    if c1 > 0 and c2 > 0
      if abs((c2-c1)/(20*per) - 1) < 0.01
        let ok2 = 1
      end
    end
    echo "f = $&fg GHz: 16 and 17 $&ok45 (run $&run45), divide-by-2 $&ok2 (run $&run2)"
    set s45 = "$&ok45"
    set s2 = "$&ok2"
    set spw = "$&pw"
    if fg = 5.0 and ok45 = 1
      set sd1 = "$&d1"
      set sd2 = "$&d2"
      set ssa = "$&sa"
      set ssb = "$&sb"
    end
    setplot const
    if run45 = 1
      if $s45 = 1
        if up = 1
          let fmax_ghz = fg
        else
          let fmin_ghz = fg
        end
        if fg = 5.0
          let fmin_ghz = fg
          let power_mw = $spw
          let d1_5 = $sd1
          let d2_5 = $sd2
          let s1 = $ssa
          let s3 = $ssb
        end
      else
        let up45 = up45*(1-up)
        let down45 = down45*up
        if fg = 5.0
          let down45 = 0
        end
      end
    end
    if run2 = 1
      if $s2 = 1
        let div2_fmax_ghz = fg
      else
        let up2 = 0
      end
    end
    destroy all
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------------------------
* mc window at 5 GHz
* ------------------------------------------------------------------------------------------------
* The 4/5 stage samples mc on the h edge just before c rises. The window runs from one cycle
* before the earlier of the two loops' c edges to the later one. A fall of mc at its start must
* take effect in the cycle that div's edge began, and one at its end only in the next cycle,
* for a cycle in each loop: the first after release and the one after a divide-by-17.
* Two runs hold the four cases. Run 0 falls at the start in the first cycle (16), rises 2.5
* cycles into the second (17) and falls at the end in the third, which follows a divide-by-17.
* Run 1 falls at the end in the first cycle (17), rises 2.5 cycles into the second and falls at
* its start. The third cycle of run 0 is placed from the 5 GHz sweep run's periods, within 2 ps.
if d1_5 > 0 and s1 > 0 and s3 > 0
  let wlo = s1 - 1
  let whi = s1
  if s3 < s1
    let wlo = s3 - 1
  else
    let whi = s3
  end
  let per = 200p
  * run 1's rise at 2.5 cycles must come before its fall at the window's start
  let wok = 0
  if wlo > 3
    let wok = 1
  end
  let twk = vector(4)
  let nwk = vector(4)
  let nek = vector(4)
  let k = 0
  while k < 2
    alterparam fclk = 5e9
    if k = 0
      let tm1 = d1_5 + wlo*per
      let tm2 = d1_5 + 18.5*per
      let tm3 = d1_5 + 16*per + (d2_5 - d1_5) + whi*per
      let tstop = tm3 - whi*per + 18*per
    else
      let tm1 = d1_5 + whi*per
      let tm2 = d2_5 + 2.5*per
      let tm3 = d2_5 + wlo*per
      let tstop = d2_5 + 18*per
    end
    let tmax = 3.27p
    alterparam tmc1 = $&tm1
    alterparam tmc2 = $&tm2
    alterparam tmc3 = $&tm3
    rusage time
    reset
    option chgtol=1e-14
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
    setplot $runplot
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when v(div)=$&vh rise=1
    meas tran tb when v(div)=$&vh rise=2
    meas tran tc when v(div)=$&vh rise=3
    let pa = -1
    let pb = -1
    let pc = -1
    if k = 0
      meas tran td when v(div)=$&vh rise=4
      if ta > 0 and tb > 0 and tc > 0 and td > 0
        let pa = (tb-ta)/per
        let pb = (tc-tb)/per
        let pc = (td-tc)/per
      end
    else
      if ta > 0 and tb > 0 and tc > 0
        let pa = (tb-ta)/per
        let pc = (tc-tb)/per
      end
    end
    set spa = "$&pa"
    set spb = "$&pb"
    set spc = "$&pc"
    setplot const
    if k = 0
      let nwk[0] = $spa
      let nwk[3] = $spc
      if abs($spb - 17) > 0.2
        let wok = 0
      end
    else
      let nwk[1] = $spa
      let nwk[2] = $spc
    end
    destroy all
    let k = k + 1
  end
  let twk[0] = wlo
  let twk[1] = whi
  let twk[2] = wlo
  let twk[3] = whi
  let nek[0] = 16
  let nek[1] = 17
  let nek[2] = 16
  let nek[3] = 17
  let k = 0
  while k < 4
    let tw = twk[k]
    let nw = nwk[k]
    let nexp = nek[k]
    if nw > 0
      echo "  mc falls $&tw cycles after div: period $&nw, expected $&nexp"
    end
    if abs(nw - nexp) > 0.2
      let wok = 0
    end
    let k = k + 1
  end
  if wok = 1
    let mc_window_lo_cycles = wlo
    let mc_window_hi_cycles = whi
  end
end

echo "fmax_ghz = $&fmax_ghz"
echo "fmin_ghz = $&fmin_ghz"
echo "div2_fmax_ghz = $&div2_fmax_ghz"
echo "power_mw = $&power_mw"
echo "mc_window_lo_cycles = $&mc_window_lo_cycles"
echo "mc_window_hi_cycles = $&mc_window_hi_cycles"

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc
.end
