* ------------------------------------------------------------------------------------------------
* char_bias.sp : bias taps, calibration taps and filter values
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist.

* DC runs of the bias block feeding the idle pump, with the filter precharging to vpre. A
* source decodes code into the vsel pins, each through its 2 kohm. vpre is run at code 0, at
* each single bit, and at 3 and 96 to check that the bits add, each from a fresh operating point
* near the tap's nominal voltage. The bias block's operating point does not converge at some
* codes with many bits set (87 at tt and 25 C, 127 at tt and 125 C), nor in a sweep. Every csel
* code gives vcal, which loads only gates, and 1 uA drawn from vcal gives the tap's resistance.
* Code 64 runs last with the mid tap selected, so its operating point gives vcal at that tap as
* well. A small-signal run of the filter alone gives R, C1 and C2 with its switches' loads.

* ================================================================================================
* Solver and supply
* ================================================================================================
* The bias block's operating point fails plain Newton and needs gmin stepping. Going there at
* once, gmin falling by 2 a step, takes about half the iterations and gave the same printed taps
* at every corner and temperature.
.options method=trap rshunt=1e10
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}

.csparam vddc={vdd}
.param code=64
Vcode     vcode       0           {code}
.nodeset v(vpre)={vdd*(2 + 3*code/127)/7}

* ================================================================================================
* Controls
* ================================================================================================
* Every logic input is driven through 2 kohm and 2 fF, a standard cell's output.
Ven_bias  en_bias_s   0           {vdd}
Ren_bias  en_bias_s   en_bias     2k
Cen_bias  en_bias     0           2f
Bvsel6    vsel6_s     0  V = {vdd} * (floor(v(vcode)/64 + 0.001) - 2*floor(v(vcode)/128 + 0.001))
Rvsel6    vsel6_s     vsel6       2k
Cvsel6    vsel6       0           2f
Bvsel5    vsel5_s     0  V = {vdd} * (floor(v(vcode)/32 + 0.001) - 2*floor(v(vcode)/64 + 0.001))
Rvsel5    vsel5_s     vsel5       2k
Cvsel5    vsel5       0           2f
Bvsel4    vsel4_s     0  V = {vdd} * (floor(v(vcode)/16 + 0.001) - 2*floor(v(vcode)/32 + 0.001))
Rvsel4    vsel4_s     vsel4       2k
Cvsel4    vsel4       0           2f
Bvsel3    vsel3_s     0  V = {vdd} * (floor(v(vcode)/8 + 0.001) - 2*floor(v(vcode)/16 + 0.001))
Rvsel3    vsel3_s     vsel3       2k
Cvsel3    vsel3       0           2f
Bvsel2    vsel2_s     0  V = {vdd} * (floor(v(vcode)/4 + 0.001) - 2*floor(v(vcode)/8 + 0.001))
Rvsel2    vsel2_s     vsel2       2k
Cvsel2    vsel2       0           2f
Bvsel1    vsel1_s     0  V = {vdd} * (floor(v(vcode)/2 + 0.001) - 2*floor(v(vcode)/4 + 0.001))
Rvsel1    vsel1_s     vsel1       2k
Cvsel1    vsel1       0           2f
Bvsel0    vsel0_s     0  V = {vdd} * (floor(v(vcode)/1 + 0.001) - 2*floor(v(vcode)/2 + 0.001))
Rvsel0    vsel0_s     vsel0       2k
Cvsel0    vsel0       0           2f
Vtrim2    trim2_s     0           {vdd}
Rtrim2    trim2_s     trim2       2k
Ctrim2    trim2       0           2f
Vtrim1    trim1_s     0           0
Rtrim1    trim1_s     trim1       2k
Ctrim1    trim1       0           2f
Vtrim0    trim0_s     0           0
Rtrim0    trim0_s     trim0       2k
Ctrim0    trim0       0           2f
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
Vup       up_s        0           0
Rup       up_s        up          2k
Cup       up          0           2f
Vupb      upb_s       0           {vdd}
Rupb      upb_s       upb         2k
Cupb      upb         0           2f
Vdn       dn_s        0           0
Rdn       dn_s        dn          2k
Cdn       dn          0           2f
Vdnb      dnb_s       0           {vdd}
Rdnb      dnb_s       dnb         2k
Cdnb      dnb         0           2f

* ================================================================================================
* Blocks
* ================================================================================================
Itest     vcal        0           0
Xbias     en_bias ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd 0 bias
Xcp       up upb dn dnb trim2 trim1 trim0 ibias vctrl en_cp vdd 0 cp
Xlpf      vctrl vpre pchg vdd 0 lpf
Cvcal     vcal        0           2f

* ================================================================================================
* Filter alone
* ================================================================================================
Vapchg    apchg_s     0           0
Rapchg    apchg_s     apchg       2k
Capchg    apchg       0           2f
Iac       0           avctrl      dc 0 ac 1
Rac       avctrl      0           1e12
Vapre     avpre       0           0.35
Xalpf     avctrl avpre apchg vdd 0 lpf

.control
let keep = vector(8)

* ------------------------------------------------------------------------------------------------
* Precharge taps
* ------------------------------------------------------------------------------------------------
compose codes values 0 1 2 4 8 16 32 3 96 64
let k = 0
while k < length(codes)
  let c = codes[k]
  alterparam code = $&c
  reset
  op
  let vp = v(vpre)
  let keep[1] = v(vcal)
  echo "meas: vpre_code $&c $&vp"
  destroy all
  let k = k + 1
end
let vc = keep[1]
echo "meas: vcal 1 $&vc"

* ------------------------------------------------------------------------------------------------
* Calibration taps
* ------------------------------------------------------------------------------------------------
compose taps values 0 2
let j = 0
while j < 2
  let k = taps[j]
  let c1 = floor(k/2)
  let c0 = k - 2*c1
  let l1 = c1*vddc
  let l0 = c0*vddc
  alter vcsel1 dc = $&l1
  alter vcsel0 dc = $&l0
  op
  let vc = v(vcal)
  echo "meas: vcal $&k $&vc"
  let keep[k] = vc
  destroy all
  let j = j + 1
end

* mid tap's resistance
alter vcsel1 dc = 0
alter vcsel0 dc = $&vddc
alter itest dc = 1e-6
op
let rv = (keep[1] - v(vcal))/1e-6
echo "meas: vcal_res $&rv"
destroy all

* ------------------------------------------------------------------------------------------------
* Filter values
* ------------------------------------------------------------------------------------------------
ac lin 1 1e3 1e3
let keep[3] = real(v(avctrl))
let keep[4] = imag(v(avctrl))
destroy all
ac lin 1 1e10 1e10
let yr = real(1/v(avctrl))
let yi = imag(1/v(avctrl))
let rf = 1/yr
let cf2 = yi/(2*pi*1e10)
let ctot = -1/(2*pi*1e3*keep[4])
echo "meas: filter $&rf $&ctot $&cf2"
echo deck_done
.endc
