kayspreadsynth calibration gate settling
* ------------------------------------------------------------------------------------------------
* cal.sp : ring gate voltage after each vcal tap change
* ------------------------------------------------------------------------------------------------

.param tref  = {10n/3}
.param tedge = 20p

* ================================================================================================
* Supplies and controls
* ================================================================================================
Vdd     vdd    0  {vdd}
Ven     en     0  PWL(0 0 1n 0 {1n+tedge} {vdd})
Vcal    cal    0  PWL(0 0 5n 0 {5n+tedge} {vdd})
Vb3     band3  0  {vdd}
Vb2     band2  0  0
Vb1     band1  0  0
Vb0     band0  0  0
Vvs6    vsel6  0  {vdd}
Vvs5    vsel5  0  0
Vvs4    vsel4  0  0
Vvs3    vsel3  0  0
Vvs2    vsel2  0  0
Vvs1    vsel1  0  0
Vvs0    vsel0  0  0
Vpchg   pchg   0  0
Vcpen   cpen   0  0
Vtr2    trim2  0  {vdd}
Vtr1    trim1  0  0
Vtr0    trim0  0  0
Vup     up     0  0
Vupb    upb    0  {vdd}
Vdn     dn     0  0
Vdnb    dnb    0  {vdd}

* csel steps low, mid, high, mid, low, each held for 20 ns
Vcs1    csel1  0  PWL(0 0 50n 0 {50n+tedge} {vdd} 70n {vdd} {70n+tedge} 0)
Vcs0    csel0  0  PWL(0 0 30n 0 {30n+tedge} {vdd} 50n {vdd} {50n+tedge} 0 70n 0 {70n+tedge} {vdd}
+                     90n {vdd} {90n+tedge} 0)

* ================================================================================================
* Blocks
* ================================================================================================
Xbias   en ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0   bias
Xcp     up upb dn dnb trim2 trim1 trim0 ibias vctrl cpen vdd 0             cp
Xlpf    vctrl vpre pchg vdd 0                                             lpf
Xvco    vctrl vcal cal band3 band2 band1 band0 en ring vdd 0              vco
Xbuf    ring clk en vdd 0                                                 buf
Cclk    clk    0  6f

.ic v(vctrl)=0.35 v(xlpf.c1t)=0.35

* rshunt gives the operating point a path at -40 C, where off devices leak too little
.options method=trap rshunt=1e10
.control
tran 2p 110n 0 2p
let failed = 0
let worst_mv = 0

* each window starts at a csel edge, the gate is read 4 reference cycles later
* and compared with the tap at the end of the window
let starts = vector(5)
let starts[0] = 10n
let starts[1] = 30n
let starts[2] = 50n
let starts[3] = 70n
let starts[4] = 90n
let w = 0
while w < 5
  let tread = starts[w] + 4*10n/3
  let tend  = starts[w] + 19n
  let tavg0 = tread - 0.4n
  let tavg1 = tread + 0.4n
  let tap0  = tend - 1n
  meas tran vg_read avg v(xvco.vg) from=$&tavg0 to=$&tavg1
  meas tran vtap    avg v(vcal)    from=$&tap0  to=$&tend
  let err = abs(vg_read - vtap)*1e3
  if err > worst_mv
    let worst_mv = err
  end
  let w = w + 1
end
meas tran vcal_lo  avg v(vcal) from=28n to=29.9n
meas tran vcal_mid avg v(vcal) from=48n to=49.9n
meas tran vcal_hi  avg v(vcal) from=68n to=69.9n
echo "vcal_lo_v = $&vcal_lo"
echo "vcal_mid_v = $&vcal_mid"
echo "vcal_hi_v = $&vcal_hi"
echo "gate_err_mv = $&worst_mv"
.endc
.end
