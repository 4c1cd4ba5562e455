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
* Steps of up to 10 ps throughout gave the currents of 5 ps steps within 1 % at ss/125 C but
* stopped on a time step too small at tt/25 C, as 20 ps did at ss/125 C. The step is held at
* 5 ps up to the first edge and in each cycle from 60 ps before its leading edge to 450 ps after
* it, and at 50 ps between, as in the pump deck. Vstep puts a breakpoint where each fine window
* opens.
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.csparam vh={vdd/2}
.csparam trim={trim}
Vstep     step        0  PWL(0 0  0.74e-9 0  2.34e-9 1  3.94e-9 0)  r=0.74e-9
Rstep     step        0           1meg
Nguard    step        step_bound
.model step_bound step_guard tref=1.6e-9  hfine=5p      hfar=50p
+                            before2=60p  after2=450p   settled=0   tstart=0.74e-9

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
* en_cp rises at 0.7 ns and the detector is on from 0.5 ns, with ref and div low until the first
* pair. Twenty pairs of 1.6 ns cycles, ref 300 ps ahead and then div 300 ps ahead, are followed
* by three cycles with ref ahead, div ahead and both together.
Ven_cp    en_cp_s     0  PWL(0          0       0.7e-9     0       7.2e-10    {vdd})
Ren_cp    en_cp_s     en_cp       2k
Cen_cp    en_cp       0           2f
Ven_pfd   en_pfd_s    0  PWL(0          0       0.5e-9     0       5.2e-10    {vdd})
Ren_pfd   en_pfd_s    en_pfd      2k
Cen_pfd   en_pfd      0           2f
Vref      ref_s       0  PWL(0          0       8e-10      0       8.2e-10    {vdd}   1.25e-09   {vdd}
+                            1.27e-09   0       2.7e-09    0       2.72e-09   {vdd}   2.85e-09   {vdd}
+                            2.87e-09   0       4e-09      0       4.02e-09   {vdd}   4.45e-09   {vdd}
+                            4.47e-09   0       5.9e-09    0       5.92e-09   {vdd}   6.05e-09   {vdd}
+                            6.07e-09   0       7.2e-09    0       7.22e-09   {vdd}   7.65e-09   {vdd}
+                            7.67e-09   0       9.1e-09    0       9.12e-09   {vdd}   9.25e-09   {vdd}
+                            9.27e-09   0       1.04e-08   0       1.042e-08  {vdd}   1.085e-08  {vdd}
+                            1.087e-08  0       1.23e-08   0       1.232e-08  {vdd}   1.245e-08  {vdd}
+                            1.247e-08  0       1.36e-08   0       1.362e-08  {vdd}   1.405e-08  {vdd}
+                            1.407e-08  0       1.55e-08   0       1.552e-08  {vdd}   1.565e-08  {vdd}
+                            1.567e-08  0       1.68e-08   0       1.682e-08  {vdd}   1.725e-08  {vdd}
+                            1.727e-08  0       1.87e-08   0       1.872e-08  {vdd}   1.885e-08  {vdd}
+                            1.887e-08  0       2e-08      0       2.002e-08  {vdd}   2.045e-08  {vdd}
+                            2.047e-08  0       2.19e-08   0       2.192e-08  {vdd}   2.205e-08  {vdd}
+                            2.207e-08  0       2.32e-08   0       2.322e-08  {vdd}   2.365e-08  {vdd}
+                            2.367e-08  0       2.51e-08   0       2.512e-08  {vdd}   2.525e-08  {vdd}
+                            2.527e-08  0       2.64e-08   0       2.642e-08  {vdd}   2.685e-08  {vdd}
+                            2.687e-08  0       2.83e-08   0       2.832e-08  {vdd}   2.845e-08  {vdd}
+                            2.847e-08  0       2.96e-08   0       2.962e-08  {vdd}   3.005e-08  {vdd}
+                            3.007e-08  0       3.15e-08   0       3.152e-08  {vdd}   3.165e-08  {vdd}
+                            3.167e-08  0       3.28e-08   0       3.282e-08  {vdd}   3.325e-08  {vdd}
+                            3.327e-08  0       3.47e-08   0       3.472e-08  {vdd}   3.485e-08  {vdd}
+                            3.487e-08  0       3.6e-08    0       3.602e-08  {vdd}   3.645e-08  {vdd}
+                            3.647e-08  0       3.79e-08   0       3.792e-08  {vdd}   3.805e-08  {vdd}
+                            3.807e-08  0       3.92e-08   0       3.922e-08  {vdd}   3.965e-08  {vdd}
+                            3.967e-08  0       4.11e-08   0       4.112e-08  {vdd}   4.125e-08  {vdd}
+                            4.127e-08  0       4.24e-08   0       4.242e-08  {vdd}   4.285e-08  {vdd}
+                            4.287e-08  0       4.43e-08   0       4.432e-08  {vdd}   4.445e-08  {vdd}
+                            4.447e-08  0       4.56e-08   0       4.562e-08  {vdd}   4.605e-08  {vdd}
+                            4.607e-08  0       4.75e-08   0       4.752e-08  {vdd}   4.765e-08  {vdd}
+                            4.767e-08  0       4.88e-08   0       4.882e-08  {vdd}   4.925e-08  {vdd}
+                            4.927e-08  0       5.07e-08   0       5.072e-08  {vdd}   5.085e-08  {vdd}
+                            5.087e-08  0       5.2e-08    0       5.202e-08  {vdd}   5.245e-08  {vdd}
+                            5.247e-08  0       5.39e-08   0       5.392e-08  {vdd}   5.405e-08  {vdd}
+                            5.407e-08  0       5.52e-08   0       5.522e-08  {vdd}   5.565e-08  {vdd}
+                            5.567e-08  0       5.71e-08   0       5.712e-08  {vdd}   5.725e-08  {vdd}
+                            5.727e-08  0       5.84e-08   0       5.842e-08  {vdd}   5.885e-08  {vdd}
+                            5.887e-08  0       6.03e-08   0       6.032e-08  {vdd}   6.045e-08  {vdd}
+                            6.047e-08  0       6.16e-08   0       6.162e-08  {vdd}   6.205e-08  {vdd}
+                            6.207e-08  0       6.35e-08   0       6.352e-08  {vdd}   6.365e-08  {vdd}
+                            6.367e-08  0       6.48e-08   0       6.482e-08  {vdd}   6.525e-08  {vdd}
+                            6.527e-08  0       6.67e-08   0       6.672e-08  {vdd}   6.685e-08  {vdd}
+                            6.687e-08  0       6.8e-08    0       6.802e-08  {vdd}   6.845e-08  {vdd}
+                            6.847e-08  0)
Rref      ref_s       ref         2k
Cref      ref         0           2f
Vdiv      div_s       0  PWL(0          0       1.1e-09    0       1.12e-09   {vdd}   1.25e-09   {vdd}
+                            1.27e-09   0       2.4e-09    0       2.42e-09   {vdd}   2.85e-09   {vdd}
+                            2.87e-09   0       4.3e-09    0       4.32e-09   {vdd}   4.45e-09   {vdd}
+                            4.47e-09   0       5.6e-09    0       5.62e-09   {vdd}   6.05e-09   {vdd}
+                            6.07e-09   0       7.5e-09    0       7.52e-09   {vdd}   7.65e-09   {vdd}
+                            7.67e-09   0       8.8e-09    0       8.82e-09   {vdd}   9.25e-09   {vdd}
+                            9.27e-09   0       1.07e-08   0       1.072e-08  {vdd}   1.085e-08  {vdd}
+                            1.087e-08  0       1.2e-08    0       1.202e-08  {vdd}   1.245e-08  {vdd}
+                            1.247e-08  0       1.39e-08   0       1.392e-08  {vdd}   1.405e-08  {vdd}
+                            1.407e-08  0       1.52e-08   0       1.522e-08  {vdd}   1.565e-08  {vdd}
+                            1.567e-08  0       1.71e-08   0       1.712e-08  {vdd}   1.725e-08  {vdd}
+                            1.727e-08  0       1.84e-08   0       1.842e-08  {vdd}   1.885e-08  {vdd}
+                            1.887e-08  0       2.03e-08   0       2.032e-08  {vdd}   2.045e-08  {vdd}
+                            2.047e-08  0       2.16e-08   0       2.162e-08  {vdd}   2.205e-08  {vdd}
+                            2.207e-08  0       2.35e-08   0       2.352e-08  {vdd}   2.365e-08  {vdd}
+                            2.367e-08  0       2.48e-08   0       2.482e-08  {vdd}   2.525e-08  {vdd}
+                            2.527e-08  0       2.67e-08   0       2.672e-08  {vdd}   2.685e-08  {vdd}
+                            2.687e-08  0       2.8e-08    0       2.802e-08  {vdd}   2.845e-08  {vdd}
+                            2.847e-08  0       2.99e-08   0       2.992e-08  {vdd}   3.005e-08  {vdd}
+                            3.007e-08  0       3.12e-08   0       3.122e-08  {vdd}   3.165e-08  {vdd}
+                            3.167e-08  0       3.31e-08   0       3.312e-08  {vdd}   3.325e-08  {vdd}
+                            3.327e-08  0       3.44e-08   0       3.442e-08  {vdd}   3.485e-08  {vdd}
+                            3.487e-08  0       3.63e-08   0       3.632e-08  {vdd}   3.645e-08  {vdd}
+                            3.647e-08  0       3.76e-08   0       3.762e-08  {vdd}   3.805e-08  {vdd}
+                            3.807e-08  0       3.95e-08   0       3.952e-08  {vdd}   3.965e-08  {vdd}
+                            3.967e-08  0       4.08e-08   0       4.082e-08  {vdd}   4.125e-08  {vdd}
+                            4.127e-08  0       4.27e-08   0       4.272e-08  {vdd}   4.285e-08  {vdd}
+                            4.287e-08  0       4.4e-08    0       4.402e-08  {vdd}   4.445e-08  {vdd}
+                            4.447e-08  0       4.59e-08   0       4.592e-08  {vdd}   4.605e-08  {vdd}
+                            4.607e-08  0       4.72e-08   0       4.722e-08  {vdd}   4.765e-08  {vdd}
+                            4.767e-08  0       4.91e-08   0       4.912e-08  {vdd}   4.925e-08  {vdd}
+                            4.927e-08  0       5.04e-08   0       5.042e-08  {vdd}   5.085e-08  {vdd}
+                            5.087e-08  0       5.23e-08   0       5.232e-08  {vdd}   5.245e-08  {vdd}
+                            5.247e-08  0       5.36e-08   0       5.362e-08  {vdd}   5.405e-08  {vdd}
+                            5.407e-08  0       5.55e-08   0       5.552e-08  {vdd}   5.565e-08  {vdd}
+                            5.567e-08  0       5.68e-08   0       5.682e-08  {vdd}   5.725e-08  {vdd}
+                            5.727e-08  0       5.87e-08   0       5.872e-08  {vdd}   5.885e-08  {vdd}
+                            5.887e-08  0       6e-08      0       6.002e-08  {vdd}   6.045e-08  {vdd}
+                            6.047e-08  0       6.19e-08   0       6.192e-08  {vdd}   6.205e-08  {vdd}
+                            6.207e-08  0       6.32e-08   0       6.322e-08  {vdd}   6.365e-08  {vdd}
+                            6.367e-08  0       6.51e-08   0       6.512e-08  {vdd}   6.525e-08  {vdd}
+                            6.527e-08  0       6.64e-08   0       6.642e-08  {vdd}   6.685e-08  {vdd}
+                            6.687e-08  0       6.8e-08    0       6.802e-08  {vdd}   6.845e-08  {vdd}
+                            6.847e-08  0)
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
tran 1p 6.95e-08 0 50p
if time[length(time)-1] lt 6.95e-08*0.9999
  echo short_run
end

* ------------------------------------------------------------------------------------------------
* Charge and pulse widths of each cycle
* ------------------------------------------------------------------------------------------------
* Cycles 0 to 39 are the pairs, 40 to 42 the settled cycles.
let code = trim
let c = 0
while c < 43
  let tfrom = 0.7e-9 + c*1.6e-9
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
    let since = tfrom - 0.7e-9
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
