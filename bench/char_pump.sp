* ------------------------------------------------------------------------------------------------
* char_pump.sp : detector and pump currents at each trim code
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist, with the step
* bound of bench/step_guard.va loaded.

* The detector drives the pump, fed by the bias block, into the filter, whose precharge at code
* 64 holds vctrl. The charge over a whole reference period and the widths of up and dn, in the
* last period of each kind at each code, give the code's up and down currents and a fixed charge.

* ================================================================================================
* Solver and supply
* ================================================================================================
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.csparam vh={vdd/2}
.csparam tref=3.333333333e-9

* The detector needs a step of 5 ps or less while it switches, and the bias block one until the
* first edge. Against a run at 5 ps throughout, a step of 100 ps between the windows moved the
* fitted up/down mismatch by up to 0.7 percentage points and a step of 50 ps by 0.03 (ff/-40 C).
* Vstep puts a breakpoint where each fine window opens, 60 ps before an edge.
Vstep     step        0  PWL(0 0  1.60666667e-09 0  4.94e-09 1  8.27333333e-09 0)  r=1.60666667e-09
Rstep     step        0           1meg
Nguard    step        step_bound
.model step_bound step_guard tref=3.333333333e-9 hfine=5p      hfar=50p
+                            before1=60p         after1=450p   before2=60p   after2=450p
+                            settled=0           tstart=1.66666667e-9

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
Vpchg     pchg_s      0           {vdd}
Rpchg     pchg_s      pchg        2k
Cpchg     pchg        0           2f
Ven_cp    en_cp_s     0           {vdd}
Ren_cp    en_cp_s     en_cp       2k
Cen_cp    en_cp       0           2f

* ================================================================================================
* Detector inputs and trim code
* ================================================================================================
* The detector is held off until 0.5 ns, because its operating point has up and dn both high.
* Each trim code gets seven reference periods from 23.33 ns * code, each period with its leading
* edge in the middle: three with ref and div together, two with ref 300 ps ahead and two with
* div 300 ps ahead. The trim code steps 50 ps before the code's first edge.
* The pump needs more than two periods to settle after every trim bit changes. Against four
* periods together, two moved the fitted up/down mismatch at ss/-40 C by up to 0.39 percentage
* points and three by 0.12.
Ven_pfd   en_pfd_s    0  PWL(0          0       0.5e-9     0       5.2e-10    {vdd})
Ren_pfd   en_pfd_s    en_pfd      2k
Cen_pfd   en_pfd      0           2f
Vref      ref_s       0  PWL(0 0
+          1.65666667e-09 0      1.67666667e-09 {vdd}  2.85666667e-09 {vdd}  2.87666667e-09 0
+          4.99e-09       0      5.01e-09       {vdd}  6.19e-09       {vdd}  6.21e-09       0
+          8.32333333e-09 0      8.34333333e-09 {vdd}  9.52333333e-09 {vdd}  9.54333333e-09 0
+          1.16566667e-08 0      1.16766667e-08 {vdd}  1.28566667e-08 {vdd}  1.28766667e-08 0
+          1.499e-08      0      1.501e-08      {vdd}  1.619e-08      {vdd}  1.621e-08      0
+          1.86233333e-08 0      1.86433333e-08 {vdd}  1.98233333e-08 {vdd}  1.98433333e-08 0
+          2.19566667e-08 0      2.19766667e-08 {vdd}  2.31566667e-08 {vdd}  2.31766667e-08 0
+          2.33333333e-08 0)  r=0
Rref      ref_s       ref         2k
Cref      ref         0           2f
Vdiv      div_s       0  PWL(0 0
+          1.65666667e-09 0      1.67666667e-09 {vdd}  2.85666667e-09 {vdd}  2.87666667e-09 0
+          4.99e-09       0      5.01e-09       {vdd}  6.19e-09       {vdd}  6.21e-09       0
+          8.32333333e-09 0      8.34333333e-09 {vdd}  9.52333333e-09 {vdd}  9.54333333e-09 0
+          1.19566667e-08 0      1.19766667e-08 {vdd}  1.31566667e-08 {vdd}  1.31766667e-08 0
+          1.529e-08      0      1.531e-08      {vdd}  1.649e-08      {vdd}  1.651e-08      0
+          1.83233333e-08 0      1.83433333e-08 {vdd}  1.95233333e-08 {vdd}  1.95433333e-08 0
+          2.16566667e-08 0      2.16766667e-08 {vdd}  2.28566667e-08 {vdd}  2.28766667e-08 0
+          2.33333333e-08 0)  r=0
Rdiv      div_s       div         2k
Cdiv      div         0           2f
Vtrim2    trim2_s     0  PULSE(0 {vdd} 9.494e-08       20p   20p   1e-06           2e-06)
Rtrim2    trim2_s     trim2       2k
Ctrim2    trim2       0           2f
Vtrim1    trim1_s     0  PULSE(0 {vdd} 4.82733333e-08  20p   20p   4.66466667e-08  9.33333333e-08)
Rtrim1    trim1_s     trim1       2k
Ctrim1    trim1       0           2f
Vtrim0    trim0_s     0  PULSE(0 {vdd} 2.494e-08       20p   20p   2.33133333e-08  4.66666667e-08)
Rtrim0    trim0_s     trim0       2k
Ctrim0    trim0       0           2f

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
tran 1p 186.666667e-9 0 50p
if time[length(time)-1] lt 186.66e-9
  echo short_run
end

* ------------------------------------------------------------------------------------------------
* Charge and pulse widths, last period of each kind
* ------------------------------------------------------------------------------------------------
let code = 0
while code < 8
  foreach period 3 5 7
    let tfrom = (7*code + $period - 1)*tref
    let tto = tfrom + tref
    let q = 0
    let wu = -1
    let wd = -1
    meas tran q integ i(vam) from=$&tfrom to=$&tto
    meas tran wu trig v(up) val=vh rise=1 td=$&tfrom targ v(up) val=vh fall=1 td=$&tfrom
    meas tran wd trig v(dn) val=vh rise=1 td=$&tfrom targ v(dn) val=vh fall=1 td=$&tfrom
    if wu le 0 or wd le 0 or wu gt 0.6e-9 or wd gt 0.6e-9
      echo short_run pulse widths
    end
    echo "meas: pulse $&code $period $&q $&wu $&wd"
  end
  let code = code + 1
end
echo deck_done
.endc
