* ------------------------------------------------------------------------------------------------
* char_limit_up.sp : pump currents at trim code 7, vctrl stepping up
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist.

* Output limits of the pump at trim code 7, whose largest current needs the most headroom. The
* detector drives the pump, fed by the bias block, into the filter, whose vctrl a source holds
* at a series of levels. Each measured level ends with three 0.8 ns cycles, ref 300 ps ahead,
* div 300 ps ahead and both together, which give the up and down currents at that vctrl as in
* the pump deck. The cycles before them have ref and div together. The deck starts at 0.35 V,
* its operating point's level, for the mid-window currents, then steps 25 mV at a time from
* 125 mV below the supply to the supply. After a step the replica amplifier takes about 15 ns
* to settle at mid-window, but near the up source's limit it is saturated and settles within
* two cycles. char_limit_down.sp holds the other side, since a step from the supply straight
* to 0.15 V upset the down currents by 10 %.

* ================================================================================================
* Solver and supply
* ================================================================================================
* The solver needs a step of 5 ps or less at the bias block's enable. The step is held at 5 ps
* up to 1.04 ns and in each cycle from 60 ps before its leading edge to 450 ps after it, and at
* 50 ps between, as in the pump deck. Vstep puts a breakpoint where each fine window opens.
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.csparam vh={vdd/2}
.csparam vddc={vdd}
Vstep     step        0  PWL(0 0  1.04e-9 0  1.84e-9 1  2.64e-9 0)  r=1.04e-9
Rstep     step        0           1meg
Nguard    step        step_bound
.model step_bound step_guard tref=0.8e-9  hfine=5p      hfar=50p
+                            before2=160p after2=350p   settled=0   tstart=1.04e-9

* ================================================================================================
* Controls
* ================================================================================================
* Every logic input is driven through 2 kohm and 2 fF, a standard cell's output.
Ven_bias  en_bias_s   0           {vdd}
Ren_bias  en_bias_s   en_bias     2k
Cen_bias  en_bias     0           2f
Vvsel6    vsel6_s     0           {vdd}
Rvsel6    vsel6_s     vsel6       2k
Cvsel6    vsel6       0           2f
Vvsel5    vsel5_s     0           0
Rvsel5    vsel5_s     vsel5       2k
Cvsel5    vsel5       0           2f
Vvsel4    vsel4_s     0           0
Rvsel4    vsel4_s     vsel4       2k
Cvsel4    vsel4       0           2f
Vvsel3    vsel3_s     0           0
Rvsel3    vsel3_s     vsel3       2k
Cvsel3    vsel3       0           2f
Vvsel2    vsel2_s     0           0
Rvsel2    vsel2_s     vsel2       2k
Cvsel2    vsel2       0           2f
Vvsel1    vsel1_s     0           0
Rvsel1    vsel1_s     vsel1       2k
Cvsel1    vsel1       0           2f
Vvsel0    vsel0_s     0           0
Rvsel0    vsel0_s     vsel0       2k
Cvsel0    vsel0       0           2f
Vcsel1    csel1_s     0           0
Rcsel1    csel1_s     csel1       2k
Ccsel1    csel1       0           2f
Vcsel0    csel0_s     0           {vdd}
Rcsel0    csel0_s     csel0       2k
Ccsel0    csel0       0           2f
Vpchg     pchg_s      0           0
Rpchg     pchg_s      pchg        2k
Cpchg     pchg        0           2f
Ven_cp    en_cp_s     0           {vdd}
Ren_cp    en_cp_s     en_cp       2k
Cen_cp    en_cp       0           2f
Vtrim2    trim2_s     0           {vdd}
Rtrim2    trim2_s     trim2       2k
Ctrim2    trim2       0           2f
Vtrim1    trim1_s     0           {vdd}
Rtrim1    trim1_s     trim1       2k
Ctrim1    trim1       0           2f
Vtrim0    trim0_s     0           {vdd}
Rtrim0    trim0_s     trim0       2k
Ctrim0    trim0       0           2f

* ================================================================================================
* Detector inputs and vctrl
* ================================================================================================
* The detector is held off until 0.5 ns, because its operating point has up and dn both high.
* The levels are 0.35 V with one settling cycle, 0.45 V with three and unmeasured, then six
* levels up to the supply with two each.
Ven_pfd   en_pfd_s    0  PWL(0          0       0.5e-9     0       5.2e-10    {vdd})
Ren_pfd   en_pfd_s    en_pfd      2k
Cen_pfd   en_pfd      0           2f
Vref      ref_s       0  PWL(0          0       1.1e-09    0       1.12e-09   {vdd}   1.55e-09   {vdd}
+                            1.57e-09   0       1.9e-09    0       1.92e-09   {vdd}   2.35e-09   {vdd}
+                            2.37e-09   0       3e-09      0       3.02e-09   {vdd}   3.15e-09   {vdd}
+                            3.17e-09   0       3.5e-09    0       3.52e-09   {vdd}   3.95e-09   {vdd}
+                            3.97e-09   0       4.3e-09    0       4.32e-09   {vdd}   4.75e-09   {vdd}
+                            4.77e-09   0       5.1e-09    0       5.12e-09   {vdd}   5.55e-09   {vdd}
+                            5.57e-09   0       5.9e-09    0       5.92e-09   {vdd}   6.35e-09   {vdd}
+                            6.37e-09   0       6.7e-09    0       6.72e-09   {vdd}   7.15e-09   {vdd}
+                            7.17e-09   0       7.5e-09    0       7.52e-09   {vdd}   7.95e-09   {vdd}
+                            7.97e-09   0       8.3e-09    0       8.32e-09   {vdd}   8.75e-09   {vdd}
+                            8.77e-09   0       9.4e-09    0       9.42e-09   {vdd}   9.55e-09   {vdd}
+                            9.57e-09   0       9.9e-09    0       9.92e-09   {vdd}   1.035e-08  {vdd}
+                            1.037e-08  0       1.07e-08   0       1.072e-08  {vdd}   1.115e-08  {vdd}
+                            1.117e-08  0       1.15e-08   0       1.152e-08  {vdd}   1.195e-08  {vdd}
+                            1.197e-08  0       1.23e-08   0       1.232e-08  {vdd}   1.275e-08  {vdd}
+                            1.277e-08  0       1.34e-08   0       1.342e-08  {vdd}   1.355e-08  {vdd}
+                            1.357e-08  0       1.39e-08   0       1.392e-08  {vdd}   1.435e-08  {vdd}
+                            1.437e-08  0       1.47e-08   0       1.472e-08  {vdd}   1.515e-08  {vdd}
+                            1.517e-08  0       1.55e-08   0       1.552e-08  {vdd}   1.595e-08  {vdd}
+                            1.597e-08  0       1.63e-08   0       1.632e-08  {vdd}   1.675e-08  {vdd}
+                            1.677e-08  0       1.74e-08   0       1.742e-08  {vdd}   1.755e-08  {vdd}
+                            1.757e-08  0       1.79e-08   0       1.792e-08  {vdd}   1.835e-08  {vdd}
+                            1.837e-08  0       1.87e-08   0       1.872e-08  {vdd}   1.915e-08  {vdd}
+                            1.917e-08  0       1.95e-08   0       1.952e-08  {vdd}   1.995e-08  {vdd}
+                            1.997e-08  0       2.03e-08   0       2.032e-08  {vdd}   2.075e-08  {vdd}
+                            2.077e-08  0       2.14e-08   0       2.142e-08  {vdd}   2.155e-08  {vdd}
+                            2.157e-08  0       2.19e-08   0       2.192e-08  {vdd}   2.235e-08  {vdd}
+                            2.237e-08  0       2.27e-08   0       2.272e-08  {vdd}   2.315e-08  {vdd}
+                            2.317e-08  0       2.35e-08   0       2.352e-08  {vdd}   2.395e-08  {vdd}
+                            2.397e-08  0       2.43e-08   0       2.432e-08  {vdd}   2.475e-08  {vdd}
+                            2.477e-08  0       2.54e-08   0       2.542e-08  {vdd}   2.555e-08  {vdd}
+                            2.557e-08  0       2.59e-08   0       2.592e-08  {vdd}   2.635e-08  {vdd}
+                            2.637e-08  0       2.67e-08   0       2.672e-08  {vdd}   2.715e-08  {vdd}
+                            2.717e-08  0       2.75e-08   0       2.752e-08  {vdd}   2.795e-08  {vdd}
+                            2.797e-08  0       2.83e-08   0       2.832e-08  {vdd}   2.875e-08  {vdd}
+                            2.877e-08  0       2.94e-08   0       2.942e-08  {vdd}   2.955e-08  {vdd}
+                            2.957e-08  0       2.99e-08   0       2.992e-08  {vdd}   3.035e-08  {vdd}
+                            3.037e-08  0)
Rref      ref_s       ref         2k
Cref      ref         0           2f
Vdiv      div_s       0  PWL(0          0       1.1e-09    0       1.12e-09   {vdd}   1.55e-09   {vdd}
+                            1.57e-09   0       2.2e-09    0       2.22e-09   {vdd}   2.35e-09   {vdd}
+                            2.37e-09   0       2.7e-09    0       2.72e-09   {vdd}   3.15e-09   {vdd}
+                            3.17e-09   0       3.5e-09    0       3.52e-09   {vdd}   3.95e-09   {vdd}
+                            3.97e-09   0       4.3e-09    0       4.32e-09   {vdd}   4.75e-09   {vdd}
+                            4.77e-09   0       5.1e-09    0       5.12e-09   {vdd}   5.55e-09   {vdd}
+                            5.57e-09   0       5.9e-09    0       5.92e-09   {vdd}   6.35e-09   {vdd}
+                            6.37e-09   0       6.7e-09    0       6.72e-09   {vdd}   7.15e-09   {vdd}
+                            7.17e-09   0       7.5e-09    0       7.52e-09   {vdd}   7.95e-09   {vdd}
+                            7.97e-09   0       8.6e-09    0       8.62e-09   {vdd}   8.75e-09   {vdd}
+                            8.77e-09   0       9.1e-09    0       9.12e-09   {vdd}   9.55e-09   {vdd}
+                            9.57e-09   0       9.9e-09    0       9.92e-09   {vdd}   1.035e-08  {vdd}
+                            1.037e-08  0       1.07e-08   0       1.072e-08  {vdd}   1.115e-08  {vdd}
+                            1.117e-08  0       1.15e-08   0       1.152e-08  {vdd}   1.195e-08  {vdd}
+                            1.197e-08  0       1.26e-08   0       1.262e-08  {vdd}   1.275e-08  {vdd}
+                            1.277e-08  0       1.31e-08   0       1.312e-08  {vdd}   1.355e-08  {vdd}
+                            1.357e-08  0       1.39e-08   0       1.392e-08  {vdd}   1.435e-08  {vdd}
+                            1.437e-08  0       1.47e-08   0       1.472e-08  {vdd}   1.515e-08  {vdd}
+                            1.517e-08  0       1.55e-08   0       1.552e-08  {vdd}   1.595e-08  {vdd}
+                            1.597e-08  0       1.66e-08   0       1.662e-08  {vdd}   1.675e-08  {vdd}
+                            1.677e-08  0       1.71e-08   0       1.712e-08  {vdd}   1.755e-08  {vdd}
+                            1.757e-08  0       1.79e-08   0       1.792e-08  {vdd}   1.835e-08  {vdd}
+                            1.837e-08  0       1.87e-08   0       1.872e-08  {vdd}   1.915e-08  {vdd}
+                            1.917e-08  0       1.95e-08   0       1.952e-08  {vdd}   1.995e-08  {vdd}
+                            1.997e-08  0       2.06e-08   0       2.062e-08  {vdd}   2.075e-08  {vdd}
+                            2.077e-08  0       2.11e-08   0       2.112e-08  {vdd}   2.155e-08  {vdd}
+                            2.157e-08  0       2.19e-08   0       2.192e-08  {vdd}   2.235e-08  {vdd}
+                            2.237e-08  0       2.27e-08   0       2.272e-08  {vdd}   2.315e-08  {vdd}
+                            2.317e-08  0       2.35e-08   0       2.352e-08  {vdd}   2.395e-08  {vdd}
+                            2.397e-08  0       2.46e-08   0       2.462e-08  {vdd}   2.475e-08  {vdd}
+                            2.477e-08  0       2.51e-08   0       2.512e-08  {vdd}   2.555e-08  {vdd}
+                            2.557e-08  0       2.59e-08   0       2.592e-08  {vdd}   2.635e-08  {vdd}
+                            2.637e-08  0       2.67e-08   0       2.672e-08  {vdd}   2.715e-08  {vdd}
+                            2.717e-08  0       2.75e-08   0       2.752e-08  {vdd}   2.795e-08  {vdd}
+                            2.797e-08  0       2.86e-08   0       2.862e-08  {vdd}   2.875e-08  {vdd}
+                            2.877e-08  0       2.91e-08   0       2.912e-08  {vdd}   2.955e-08  {vdd}
+                            2.957e-08  0       2.99e-08   0       2.992e-08  {vdd}   3.035e-08  {vdd}
+                            3.037e-08  0)
Rdiv      div_s       div         2k
Cdiv      div         0           2f
Vfc       vctrl       0  PWL(0          0.350          4.2e-09    0.350          4.22e-09   0.450
+                            6.6e-09    0.450          6.62e-09   {vdd-0.125}    1.06e-08   {vdd-0.125}
+                            1.062e-08  {vdd-0.100}    1.46e-08   {vdd-0.100}    1.462e-08  {vdd-0.075}
+                            1.86e-08   {vdd-0.075}    1.862e-08  {vdd-0.050}    2.26e-08   {vdd-0.050}
+                            2.262e-08  {vdd-0.025}    2.66e-08   {vdd-0.025}    2.662e-08  {vdd})

* ================================================================================================
* Blocks
* ================================================================================================
* Vam reads the pump's output charge.
Xbias     en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias
Xpfd      ref div up upb dn dnb en_pfd vdd 0 pfd
Xcp       up upb dn dnb trim2 trim1 trim0 ibias cpo en_cp vdd 0 cp
Vam       cpo         vctrl       0
Xlpf      vctrl vpre pchg vdd 0 lpf
Cvcal     vcal        0           2f

.control
tran 1p 3.06e-08 0 50p
if time[length(time)-1] lt 3.06e-08*0.9999
  echo short_run
end

* ------------------------------------------------------------------------------------------------
* Charge and pulse widths at each level
* ------------------------------------------------------------------------------------------------
* first measured cycle and vctrl of each level
compose first values 1 9 14 19 24 29 34
let level = vddc - 0.025*(6 - vector(7))
let level[0] = 0.35
let n = 0
while n < length(first)
  let lv = level[n]
  let cycle = 2
  while cycle < 5
    let tfrom = 1e-9 + (first[n] + cycle - 2)*0.8e-9
    let tto = tfrom + 0.8e-9
    let q = 0
    let wu = -1
    let wd = -1
    meas tran q integ i(vam) from=$&tfrom to=$&tto
    meas tran wu trig v(up) val=vh rise=1 td=$&tfrom targ v(up) val=vh fall=1 td=$&tfrom
    meas tran wd trig v(dn) val=vh rise=1 td=$&tfrom targ v(dn) val=vh fall=1 td=$&tfrom
    if wu le 0 or wd le 0 or wu gt 0.8e-9 or wd gt 0.8e-9
      echo short_run pulse widths
    end
    echo "meas: limit_up $&lv $&cycle $&q $&wu $&wd"
    let cycle = cycle + 1
  end
  let n = n + 1
end
echo deck_done
.endc
