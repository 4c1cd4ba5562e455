* ------------------------------------------------------------------------------------------------
* char_recovery.sp : pump recovery after its enable
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist.

* Recovery of the pump after its enable, as in the product's precharge. The bias block runs
* from the start and precharges the filter to tap 64. The charges of each pair of cycles give
* the up and down currents against the time since the enable, and the three settled cycles at
* the end give the settled currents and fixed charge. Trim codes 0 and 7 run, as the recovery
* lasts about twice as long at the smallest current (22 and 45 ns to 95 % at ss/125 C, the
* slowest point, where code 0 is within 0.3 % at the last of its 20 pairs). Both codes run 20
* pairs, so that a pump whose top code recovers as slowly as its bottom one is still measured
* to the end rather than stopping the characterisation.

* ================================================================================================
* Solver and supply
* ================================================================================================
* Steps of up to 10 ps gave the currents of 5 ps steps within 1 % at ss/125 C but stopped on a
* time step too small at tt/25 C, as 20 ps did at ss/125 C.
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.csparam vh={vdd/2}
.csparam trim={trim}

* ================================================================================================
* Controls
* ================================================================================================
* Every logic input is driven through 2 kohm and 2 fF, a standard cell's output. The trim
* code comes from the parameter trim.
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
Vpchg     pchg_s      0           {vdd}
Rpchg     pchg_s      pchg        2k
Cpchg     pchg        0           2f
Vtrim2    trim2_s     0           {vdd*floor(trim/4)}
Rtrim2    trim2_s     trim2       2k
Ctrim2    trim2       0           2f
Vtrim1    trim1_s     0           {vdd*(floor(trim/2) - 2*floor(trim/4))}
Rtrim1    trim1_s     trim1       2k
Ctrim1    trim1       0           2f
Vtrim0    trim0_s     0           {vdd*(trim - 2*floor(trim/2))}
Rtrim0    trim0_s     trim0       2k
Ctrim0    trim0       0           2f

* ================================================================================================
* Pump enable and detector inputs
* ================================================================================================
* en_cp rises at 1 ns and the detector is on from 0.5 ns, with ref and div low until the first
* pair. Twenty pairs of 1.6 ns cycles, ref 300 ps ahead and then div 300 ps ahead, are followed
* by three cycles with ref ahead, div ahead and both together.
Ven_cp    en_cp_s     0  PWL(0          0       1e-9       0       1.02e-09   {vdd})
Ren_cp    en_cp_s     en_cp       2k
Cen_cp    en_cp       0           2f
Ven_pfd   en_pfd_s    0  PWL(0          0       0.5e-9     0       5.2e-10    {vdd})
Ren_pfd   en_pfd_s    en_pfd      2k
Cen_pfd   en_pfd      0           2f
Vref      ref_s       0  PWL(0          0       1.1e-09    0       1.12e-09   {vdd}   1.55e-09   {vdd}
+                            1.57e-09   0       3e-09      0       3.02e-09   {vdd}   3.15e-09   {vdd}
+                            3.17e-09   0       4.3e-09    0       4.32e-09   {vdd}   4.75e-09   {vdd}
+                            4.77e-09   0       6.2e-09    0       6.22e-09   {vdd}   6.35e-09   {vdd}
+                            6.37e-09   0       7.5e-09    0       7.52e-09   {vdd}   7.95e-09   {vdd}
+                            7.97e-09   0       9.4e-09    0       9.42e-09   {vdd}   9.55e-09   {vdd}
+                            9.57e-09   0       1.07e-08   0       1.072e-08  {vdd}   1.115e-08  {vdd}
+                            1.117e-08  0       1.26e-08   0       1.262e-08  {vdd}   1.275e-08  {vdd}
+                            1.277e-08  0       1.39e-08   0       1.392e-08  {vdd}   1.435e-08  {vdd}
+                            1.437e-08  0       1.58e-08   0       1.582e-08  {vdd}   1.595e-08  {vdd}
+                            1.597e-08  0       1.71e-08   0       1.712e-08  {vdd}   1.755e-08  {vdd}
+                            1.757e-08  0       1.9e-08    0       1.902e-08  {vdd}   1.915e-08  {vdd}
+                            1.917e-08  0       2.03e-08   0       2.032e-08  {vdd}   2.075e-08  {vdd}
+                            2.077e-08  0       2.22e-08   0       2.222e-08  {vdd}   2.235e-08  {vdd}
+                            2.237e-08  0       2.35e-08   0       2.352e-08  {vdd}   2.395e-08  {vdd}
+                            2.397e-08  0       2.54e-08   0       2.542e-08  {vdd}   2.555e-08  {vdd}
+                            2.557e-08  0       2.67e-08   0       2.672e-08  {vdd}   2.715e-08  {vdd}
+                            2.717e-08  0       2.86e-08   0       2.862e-08  {vdd}   2.875e-08  {vdd}
+                            2.877e-08  0       2.99e-08   0       2.992e-08  {vdd}   3.035e-08  {vdd}
+                            3.037e-08  0       3.18e-08   0       3.182e-08  {vdd}   3.195e-08  {vdd}
+                            3.197e-08  0       3.31e-08   0       3.312e-08  {vdd}   3.355e-08  {vdd}
+                            3.357e-08  0       3.5e-08    0       3.502e-08  {vdd}   3.515e-08  {vdd}
+                            3.517e-08  0       3.63e-08   0       3.632e-08  {vdd}   3.675e-08  {vdd}
+                            3.677e-08  0       3.82e-08   0       3.822e-08  {vdd}   3.835e-08  {vdd}
+                            3.837e-08  0       3.95e-08   0       3.952e-08  {vdd}   3.995e-08  {vdd}
+                            3.997e-08  0       4.14e-08   0       4.142e-08  {vdd}   4.155e-08  {vdd}
+                            4.157e-08  0       4.27e-08   0       4.272e-08  {vdd}   4.315e-08  {vdd}
+                            4.317e-08  0       4.46e-08   0       4.462e-08  {vdd}   4.475e-08  {vdd}
+                            4.477e-08  0       4.59e-08   0       4.592e-08  {vdd}   4.635e-08  {vdd}
+                            4.637e-08  0       4.78e-08   0       4.782e-08  {vdd}   4.795e-08  {vdd}
+                            4.797e-08  0       4.91e-08   0       4.912e-08  {vdd}   4.955e-08  {vdd}
+                            4.957e-08  0       5.1e-08    0       5.102e-08  {vdd}   5.115e-08  {vdd}
+                            5.117e-08  0       5.23e-08   0       5.232e-08  {vdd}   5.275e-08  {vdd}
+                            5.277e-08  0       5.42e-08   0       5.422e-08  {vdd}   5.435e-08  {vdd}
+                            5.437e-08  0       5.55e-08   0       5.552e-08  {vdd}   5.595e-08  {vdd}
+                            5.597e-08  0       5.74e-08   0       5.742e-08  {vdd}   5.755e-08  {vdd}
+                            5.757e-08  0       5.87e-08   0       5.872e-08  {vdd}   5.915e-08  {vdd}
+                            5.917e-08  0       6.06e-08   0       6.062e-08  {vdd}   6.075e-08  {vdd}
+                            6.077e-08  0       6.19e-08   0       6.192e-08  {vdd}   6.235e-08  {vdd}
+                            6.237e-08  0       6.38e-08   0       6.382e-08  {vdd}   6.395e-08  {vdd}
+                            6.397e-08  0       6.51e-08   0       6.512e-08  {vdd}   6.555e-08  {vdd}
+                            6.557e-08  0       6.7e-08    0       6.702e-08  {vdd}   6.715e-08  {vdd}
+                            6.717e-08  0       6.83e-08   0       6.832e-08  {vdd}   6.875e-08  {vdd}
+                            6.877e-08  0)
Rref      ref_s       ref         2k
Cref      ref         0           2f
Vdiv      div_s       0  PWL(0          0       1.4e-09    0       1.42e-09   {vdd}   1.55e-09   {vdd}
+                            1.57e-09   0       2.7e-09    0       2.72e-09   {vdd}   3.15e-09   {vdd}
+                            3.17e-09   0       4.6e-09    0       4.62e-09   {vdd}   4.75e-09   {vdd}
+                            4.77e-09   0       5.9e-09    0       5.92e-09   {vdd}   6.35e-09   {vdd}
+                            6.37e-09   0       7.8e-09    0       7.82e-09   {vdd}   7.95e-09   {vdd}
+                            7.97e-09   0       9.1e-09    0       9.12e-09   {vdd}   9.55e-09   {vdd}
+                            9.57e-09   0       1.1e-08    0       1.102e-08  {vdd}   1.115e-08  {vdd}
+                            1.117e-08  0       1.23e-08   0       1.232e-08  {vdd}   1.275e-08  {vdd}
+                            1.277e-08  0       1.42e-08   0       1.422e-08  {vdd}   1.435e-08  {vdd}
+                            1.437e-08  0       1.55e-08   0       1.552e-08  {vdd}   1.595e-08  {vdd}
+                            1.597e-08  0       1.74e-08   0       1.742e-08  {vdd}   1.755e-08  {vdd}
+                            1.757e-08  0       1.87e-08   0       1.872e-08  {vdd}   1.915e-08  {vdd}
+                            1.917e-08  0       2.06e-08   0       2.062e-08  {vdd}   2.075e-08  {vdd}
+                            2.077e-08  0       2.19e-08   0       2.192e-08  {vdd}   2.235e-08  {vdd}
+                            2.237e-08  0       2.38e-08   0       2.382e-08  {vdd}   2.395e-08  {vdd}
+                            2.397e-08  0       2.51e-08   0       2.512e-08  {vdd}   2.555e-08  {vdd}
+                            2.557e-08  0       2.7e-08    0       2.702e-08  {vdd}   2.715e-08  {vdd}
+                            2.717e-08  0       2.83e-08   0       2.832e-08  {vdd}   2.875e-08  {vdd}
+                            2.877e-08  0       3.02e-08   0       3.022e-08  {vdd}   3.035e-08  {vdd}
+                            3.037e-08  0       3.15e-08   0       3.152e-08  {vdd}   3.195e-08  {vdd}
+                            3.197e-08  0       3.34e-08   0       3.342e-08  {vdd}   3.355e-08  {vdd}
+                            3.357e-08  0       3.47e-08   0       3.472e-08  {vdd}   3.515e-08  {vdd}
+                            3.517e-08  0       3.66e-08   0       3.662e-08  {vdd}   3.675e-08  {vdd}
+                            3.677e-08  0       3.79e-08   0       3.792e-08  {vdd}   3.835e-08  {vdd}
+                            3.837e-08  0       3.98e-08   0       3.982e-08  {vdd}   3.995e-08  {vdd}
+                            3.997e-08  0       4.11e-08   0       4.112e-08  {vdd}   4.155e-08  {vdd}
+                            4.157e-08  0       4.3e-08    0       4.302e-08  {vdd}   4.315e-08  {vdd}
+                            4.317e-08  0       4.43e-08   0       4.432e-08  {vdd}   4.475e-08  {vdd}
+                            4.477e-08  0       4.62e-08   0       4.622e-08  {vdd}   4.635e-08  {vdd}
+                            4.637e-08  0       4.75e-08   0       4.752e-08  {vdd}   4.795e-08  {vdd}
+                            4.797e-08  0       4.94e-08   0       4.942e-08  {vdd}   4.955e-08  {vdd}
+                            4.957e-08  0       5.07e-08   0       5.072e-08  {vdd}   5.115e-08  {vdd}
+                            5.117e-08  0       5.26e-08   0       5.262e-08  {vdd}   5.275e-08  {vdd}
+                            5.277e-08  0       5.39e-08   0       5.392e-08  {vdd}   5.435e-08  {vdd}
+                            5.437e-08  0       5.58e-08   0       5.582e-08  {vdd}   5.595e-08  {vdd}
+                            5.597e-08  0       5.71e-08   0       5.712e-08  {vdd}   5.755e-08  {vdd}
+                            5.757e-08  0       5.9e-08    0       5.902e-08  {vdd}   5.915e-08  {vdd}
+                            5.917e-08  0       6.03e-08   0       6.032e-08  {vdd}   6.075e-08  {vdd}
+                            6.077e-08  0       6.22e-08   0       6.222e-08  {vdd}   6.235e-08  {vdd}
+                            6.237e-08  0       6.35e-08   0       6.352e-08  {vdd}   6.395e-08  {vdd}
+                            6.397e-08  0       6.54e-08   0       6.542e-08  {vdd}   6.555e-08  {vdd}
+                            6.557e-08  0       6.67e-08   0       6.672e-08  {vdd}   6.715e-08  {vdd}
+                            6.717e-08  0       6.83e-08   0       6.832e-08  {vdd}   6.875e-08  {vdd}
+                            6.877e-08  0)
Rdiv      div_s       div         2k
Cdiv      div         0           2f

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
tran 1p 6.98e-08 0 5p
if time[length(time)-1] lt 6.98e-08*0.9999
  echo short_run
end

* ------------------------------------------------------------------------------------------------
* Charge and pulse widths of each cycle
* ------------------------------------------------------------------------------------------------
* Cycles 0 to 39 are the pairs, 40 to 42 the settled cycles.
let code = trim
let c = 0
while c < 43
  let tfrom = 1e-9 + c*1.6e-9
  let tto = tfrom + 1.6e-9
  let q = 0
  let wu = -1
  let wd = -1
  meas tran q integ i(vam) from=$&tfrom to=$&tto
  meas tran wu trig v(up) val=vh rise=1 td=$&tfrom targ v(up) val=vh fall=1 td=$&tfrom
  meas tran wd trig v(dn) val=vh rise=1 td=$&tfrom targ v(dn) val=vh fall=1 td=$&tfrom
  if wu le 0 or wd le 0 or wu gt 0.8e-9 or wd gt 0.8e-9
    echo short_run pulse widths
  end
  if c < 40
    let since = tfrom - 1e-9
    let kind = c - 2*floor(c/2) + 2
    echo "meas: recovery_pair $&code $&since $&kind $&q $&wu $&wd"
  else
    let kind = c - 38
    echo "meas: recovery_settled $&code $&kind $&q $&wu $&wd"
  end
  let c = c + 1
end
echo deck_done
.endc
