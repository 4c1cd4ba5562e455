* ------------------------------------------------------------------------------------------
* ring_dut.inc : ring with its loads and stimulus sources
* ------------------------------------------------------------------------------------------

* ==========================================================================================
* Stimulus
* ==========================================================================================
.param b0=0 b1=0 b2=0 b3=0 va=0.2
.param dv=0 t0=1n tw=1n
.param tp=1 tps=1.8n dvp=0.01 tr=1 dvr=0.02 twr=3.5n

* vco supply, stepped up and down for pushing
Vdd    vdd    0  PWL(0 {vdd} {tp} {vdd} {tp+10p} {vdd+dvp} {tp+tps} {vdd+dvp}
+                    {tp+tps+10p} {vdd-dvp} {tp+2*tps} {vdd-dvp} {tp+2*tps+10p} {vdd})
Vddb   vddb   0  {vdd}
Vddp   vddp   0  {vdd}

* vctrl at va, stepped by the sweep through alter, plus a staircase of six steps of dv that
* returns to mid
Vbase  vbase  0  PWL(0 {va} 1 {va})
Vstair vctrl  vbase PWL(0 0 {t0} 0 {t0+20p} {dv} {t0+tw} {dv} {t0+tw+20p} {2*dv}
+                  {t0+2*tw} {2*dv} {t0+2*tw+20p} {3*dv} {t0+3*tw} {3*dv} {t0+3*tw+20p} {4*dv}
+                  {t0+4*tw} {4*dv} {t0+4*tw+20p} {5*dv} {t0+5*tw} {5*dv} {t0+5*tw+20p} {6*dv}
+                  {t0+6*tw} {6*dv} {t0+6*tw+20p} {3*dv})
Vcal   vcal   0  0.35
Vcalen cal    0  0

* en through a standard cell's 2 kohm into 5 fF of pin and wire, with a 20 mV dip for the
* ripple check. Its 100 ps edges keep trap from stopping at -40 C.
Ven    ensrc  0  PWL(0 {vdd} {tr} {vdd} {tr+100p} {vdd-dvr} {tr+twr} {vdd-dvr} {tr+twr+100p} {vdd})
Ren    ensrc  en 2k
Cen    en     0  5f
* band bits, held here and stepped by the sweep through alter
Vb3    band3  0  PWL(0 {b3*vdd} 1 {b3*vdd})
Vb2    band2  0  PWL(0 {b2*vdd} 1 {b2*vdd})
Vb1    band1  0  PWL(0 {b1*vdd} 1 {b1*vdd})
Vb0    band0  0  PWL(0 {b0*vdd} 1 {b0*vdd})
* wire loads of the logic outputs
Cb3    band3  0  0.5f
Cb2    band2  0  0.5f
Cb1    band1  0  0.5f
Cb0    band0  0  0.5f
Ccal   cal    0  0.5f

* ==========================================================================================
* Ring and its loads
* ==========================================================================================
* The prescaler runs its divide-by-2 with the 4/5 stage held, as during calibration counts.
Xvco   vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco
Xbuf   ring clk vddb vddb 0 buf
Vpen   presen 0  PWL(0 0 20p {vdd})
Cpen   presen 0  0.5f
Xpresc clk 0 presen vddp div cnt vddp 0 presc
Xdrv   clk clkout vddp vddp 0 drv
Cphy   clkout 0  20f
Cring  ring   0  {cwire}
Cclk   clk    0  {cwire}
Ccnt   cnt    0  2f
Cdiv   div    0  3f

* The prescaler is enabled just after the operating point, which its dynamic nodes make hard
* to find while the ring sits at its midpoint. rshunt gives the operating point a path at
* -40 C, where off devices leak too little.
.options method=trap klu rshunt=1e10
