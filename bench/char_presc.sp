* ------------------------------------------------------------------------------------------------
* char_presc.sp : prescaler release count, latency and modulus
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist.

* A 5 GHz source with the ring's output impedance and edges drives the buffer into the
* prescaler, the driver's input as its other load. One transient holds mc low up to the first
* div edge, which gives the release count and latency, then raises mc 1.5 ring cycles after that
* edge and lowers it 1.5 cycles after the second, which must give 17 and then 16. The source's
* period is exact, so three periods give the ring period to the solver's limit.

* The prescaler leaves reset on a fall of h, so the first div edge comes a whole h period later
* when the release misses one. The count and latency are taken from the clk rise that gives the
* fall of h releasing r, which makes them the same for either case. The loop model adds the
* wait for that fall from its own ring phase.

* The run pauses at the first step past the first div edge, takes the edge's time by the
* interpolation that meas uses, sets mc's waveform and resumes, which leaves every edge before mc
* rises as a run to that edge alone gives it. A meas during the pause spoils a later one in
* ngspice 45 (a third rising edge read as the second), so all wait for the end. ngspice logs a
* stale "Too many iterations without convergence" at the first pause.

* ================================================================================================
* Solver and supply
* ================================================================================================
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.param per=200p trel=1.0n
.csparam vh={vdd/2}
.csparam vddc={vdd}
.csparam period={per}

* ================================================================================================
* Ring source
* ================================================================================================
* The ring's output stage, the source's own load.
Cring     in          0           5f
Vclk      src         0           PULSE(0 {vdd} 0 15p 15p {per/2-15p} {per})
Rsrc      src         in          100
Cin       in          0           {cwire}

* ================================================================================================
* Buffer, prescaler and driver
* ================================================================================================
* rst falls at trel. mc's waveform is set during the run, 1.5 ring cycles after the first
* div edge.
Xbuf      in clk en vdd 0 buf
Ven       en_s        0           {vdd}
Ren       en_s        en          2k
Cen       en          0           2f
Vrst      rst_s       0  PWL(0          {vdd}   {trel}     {vdd}   {trel+20p} 0)
Rrst      rst_s       rst         2k
Vmc       mc_s        0  PWL(0          0       20n        0       20.02n     {vdd}   21n        {vdd}
+                            21.02n     0)
Rmc       mc_s        mc          2k
Xpresc    clk mc en rst div cnt vdd 0 presc
Xdrv      clk clk_out en vdd 0 drv
Cout      clk_out     0           20f
Cdiv      div         0           3f
Ccnt      cnt         0           2f

.control
stop when v(div) > $&vh
tran 1p 20n 0 3.27p
let n = length(time)
if n lt 2 or time[n-1] lt 1.0n or time[n-1] gt 2.0n
  echo short_run no first div edge
  quit
end
let ta = time[n-2]
let tb = time[n-1]
let va = v(div)[n-2]
let vb = v(div)[n-1]
if va ge vh or vb lt vh
  echo short_run first div edge not bracketed
end
let tdiv = ta + (vh - va)*(tb - ta)/(vb - va)
let m1 = tdiv + 1.5*period
let m1e = m1 + 20p
let m2 = tdiv + 18.5*period
let m2e = m2 + 20p
let tstop = tdiv + 33.6*period
alter @vmc[pwl] = [ 0 0 $&m1 0 $&m1e $&vddc $&m2 $&vddc $&m2e 0 ]
delete all
stop when time > $&tstop
resume
if time[length(time)-1] lt tstop
  echo short_run
end
let p0 = -1
let p3 = -1
let d1 = -1
let tr = -1
let hf = -1
let c0 = -1
meas tran p0 when v(clk)=vh rise=1 td=1.0n
meas tran p3 when v(clk)=vh rise=4 td=1.0n
meas tran d1 when v(div)=vh rise=1 td=1.0n
meas tran tr when v(xpresc.r)=vh fall=1 td=1.0n
if p0 lt 0 or p3 lt 0 or d1 lt 0 or tr lt 0
  echo short_run prescaler release
  quit
end
let tper = (p3 - p0)/3
* releasing fall of h, within a period before r's fall, and the clk rise before it
let hs = tr - tper
meas tran hf when v(xpresc.h)=vh fall=1 td=$&hs
let cs = hf - tper
meas tran c0 when v(clk)=vh rise=1 td=$&cs
if hf lt 0 or hf gt tr or c0 lt 0 or c0 gt hf or d1 lt tr
  echo short_run prescaler release not from a fall of h
end
echo "meas: presc_run1 1.0e-9 $&c0 $&tper $&d1"
let e1 = -1
let e2 = -1
let e3 = -1
meas tran e1 when v(div)=vh rise=1 td=1.0n
meas tran e2 when v(div)=vh rise=2 td=1.0n
meas tran e3 when v(div)=vh rise=3 td=1.0n
if e1 lt 0 or e2 lt 0 or e3 lt 0
  echo short_run prescaler modulus
end
echo "meas: presc_run2 1.5 $&e1 $&e2 $&e3"
echo deck_done
.endc
