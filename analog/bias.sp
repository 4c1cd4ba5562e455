* ------------------------------------------------------------------------------------------
* bias.sp : unit current, precharge tap buffer and calibration taps
* ------------------------------------------------------------------------------------------

.subckt bias en ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd vss

* ==========================================================================================
* Enable
* ==========================================================================================
Nenn    enb     en      vss     vss     nmos_lvt    nfin=1              $ static logic, minimum
Nenp    enb     en      vdd     vdd     pmos_lvt    nfin=1              $ static logic, minimum
Nfoot   vsse    en      vss     vss     nmos_lvt    nfin=32             $ 3 uA of taps, drop 0.5 mV
Nhead   vdde    enb     vdd     vdd     pmos_lvt    nfin=16             $ 0.6 uA of ladder, drop 0.3 mV

* ==========================================================================================
* Tap string
* ==========================================================================================
* Taps at 22, 30, 35, 42 and 48 seventieths of the supply. The 245 k total keeps vcal's
* source near 55 k, so the ring's gates settle in a few nanoseconds.
Rs5     vdd     hi      {77k*rspread}
Rs4     hi      ref     {21k*rspread}
Rs3     ref     mid     {24.5k*rspread}
Rs2     mid     kref    {17.5k*rspread}
Rs1     kref    lo      {28k*rspread}
Rs0     lo      vsse    {77k*rspread}

* ==========================================================================================
* Amplifier bias
* ==========================================================================================
Nbd     nb      nb      vdd     vdd     pmos_lvt    nfin=1              $ 2 uA reference diode
Rbias   nb      nbs     {220k*rspread}
Nbsw    nbs     en      vss     vss     nmos_lvt    nfin=2              $ switch, drop negligible
Nbof    nb      en      vdd     vdd     pmos_lvt    nfin=1              $ parks the tails off
Nbm     nbn     nb      vdd     vdd     pmos_lvt    nfin=1              $ copy for the nmos tail
Nbn     nbn     nbn     vss     vss     nmos_lvt    nfin=1     l=40n    $ long for a matched tail copy

* ==========================================================================================
* Unit current
* ==========================================================================================
* The amplifier holds r at kref, so the unit current is 3/7 of VDD over Rb and follows the
* filter resistor's spread.
Nut     t1      nb      vdd     vdd     pmos_lvt    nfin=1              $ 2 uA tail
Nui1    d1      r       t1      vdd     pmos_lvt    nfin=2     l=40n    $ long for gain at 0.3 V headroom
Nui2    vg      kref    t1      vdd     pmos_lvt    nfin=2     l=40n    $ matched to Nui1
Nul1    d1      d1      vss     vss     nmos_rvt    nfin=1     l=40n    $ d1 near vg, low offset
Nul2    vg      d1      vss     vss     nmos_rvt    nfin=1     l=40n    $ matched to Nul1
Nref    r       vg      vdd     vdd     pmos_lvt    nfin=2              $ 10 uA, same drain voltage as the output
Rb      r       vss     {30k*rspread}
Nout    ibias   vg      vdd     vdd     pmos_lvt    nfin=2              $ 1 to 1 copy into the pump
Ngof    vg      en      vdd     vdd     pmos_lvt    nfin=1              $ ibias off when disabled
* dominant pole of the unit loop
Cvg     vg      vdd     {20f*cspread}

* ==========================================================================================
* Precharge tap
* ==========================================================================================
* An R-2R ladder driven by the inverted code feeds the summing node of an inverting amplifier
* held at the ref tap, which maps code 0 to 31 onto 2/7 to 5/7 of VDD. At 0.42 V an nmos pair
* keeps 0.14 V on its tail and 0.23 V on itself at ss.
Nd4n    l4      vsel6   vss     vss     nmos_lvt    nfin=1              $ on-resistance 0.3 % of 2R
Nd4p    l4      vsel6   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd3n    l3      vsel5   vss     vss     nmos_lvt    nfin=1              $ on-resistance 0.3 % of 2R
Nd3p    l3      vsel5   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd2n    l2      vsel4   vss     vss     nmos_lvt    nfin=1              $ on-resistance 0.3 % of 2R
Nd2p    l2      vsel4   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd1n    l1      vsel3   vss     vss     nmos_lvt    nfin=1              $ on-resistance 0.3 % of 2R
Nd1p    l1      vsel3   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd0n    l0      vsel2   vss     vss     nmos_lvt    nfin=1              $ on-resistance 0.3 % of 2R
Nd0p    l0      vsel2   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Rl4     l4      sum     {2meg*rspread}
Rl3     l3      n3      {2meg*rspread}
Rl2     l2      n2      {2meg*rspread}
Rl1     l1      n1      {2meg*rspread}
Rl0     l0      n0      {2meg*rspread}
Rt0     n0      vss     {2meg*rspread}
Rr0     n0      n1      {1meg*rspread}
Rr1     n1      n2      {1meg*rspread}
Rr2     n2      n3      {1meg*rspread}
Rr3     n3      sum     {1meg*rspread}
* Rf is 0.4450 of the ladder's R and 0.3823 of Rx. The exact map needs 0.4424 and 0.3779, and
* the difference centres the amplifier's offset to within 2 mV over the corners.
Rf      vpre    sum     {445.0k*rspread}
Rx      sum     vdde    {1164.0k*rspread}

* buffer input stage
Ntl     t2      nbn     vss     vss     nmos_lvt    nfin=10    l=40n    $ 20 uA tail
Nia     da      sum     t2      vss     nmos_lvt    nfin=8     l=40n    $ subthreshold pair, gm for 100 MHz
Nib     x       ref     t2      vss     nmos_lvt    nfin=8     l=40n    $ matched to Nia
Nla     da      da      vdd     vdd     pmos_slvt   nfin=2     l=40n    $ low threshold holds da near x, low offset
Nlb     x       da      vdd     vdd     pmos_slvt   nfin=2     l=40n    $ matched to Nla
Nxof    x       en      vdd     vdd     pmos_lvt    nfin=1              $ pulls vpre low when disabled
* Miller capacitor, sized for the fastest settle into 144 pF at ss
Cc      x       vpre    {150f*cspread}

* class AB output stage
* Both gates on x. High-threshold devices idle near 1.5 uA a fin at mid-rail and pass ten
* times that fully driven, so C1 slews at about a milliampere on 0.19 mA of idle current.
Nmp     vpre    x       vdd     vdd     pmos_rvt    nfin=120            $ 1 mA into 0.5 V at ss
Nmn     vpre    x       vss     vss     nmos_rvt    nfin=60             $ 1 mA out of 0.2 V at ss

* ==========================================================================================
* Calibration taps
* ==========================================================================================
Nc0n    c0b     csel0   vss     vss     nmos_lvt    nfin=1              $ static logic, minimum
Nc0p    c0b     csel0   vdd     vdd     pmos_lvt    nfin=1              $ static logic, minimum
Nc1n    c1b     csel1   vss     vss     nmos_lvt    nfin=1              $ static logic, minimum
Nc1p    c1b     csel1   vdd     vdd     pmos_lvt    nfin=1              $ static logic, minimum
Nslo    m       c0b     lo      vss     nmos_lvt    nfin=2              $ nmos passes the low tap well
Nsmid   m       c0b     mid     vdd     pmos_lvt    nfin=2              $ 0.35 V of drive, 55 k tap dominates
Nsm     vcal    c1b     m       vss     nmos_lvt    nfin=2              $ nmos passes the middle path at 0.35 V
Nshi    vcal    c1b     hi      vdd     pmos_lvt    nfin=2              $ pmos passes the high tap well

* ==========================================================================================
* Solver aids
* ==========================================================================================
* 1 fF on each net a transistor drives. With the 0.15 fF wire load alone, ngspice stops on en
* and code edges at some corners (timestep too small) unless its step is 4 ps or less.
Caenb   enb     vss     1f
Cavsse  vsse    vss     1f
Cavdde  vdde    vss     1f
Canbs   nbs     vss     1f
Canb    nb      vss     1f
Canbn   nbn     vss     1f
Cat1    t1      vss     1f
Cad1    d1      vss     1f
Car     r       vss     1f
Cal4    l4      vss     1f
Cal3    l3      vss     1f
Cal2    l2      vss     1f
Cal1    l1      vss     1f
Cal0    l0      vss     1f
Cat2    t2      vss     1f
Cada    da      vss     1f
Cac0b   c0b     vss     1f
Cac1b   c1b     vss     1f
Cam     m       vss     1f

* wire loads
Cenb    enb     vss     {cwire}
Cvsse   vsse    vss     {cwire}
Cvdde   vdde    vss     {cwire}
Chi     hi      vss     {cwire}
Cref    ref     vss     {cwire}
Cmid    mid     vss     {cwire}
Ckref   kref    vss     {cwire}
Clo     lo      vss     {cwire}
Cnb     nb      vss     {cwire}
Cnbs    nbs     vss     {cwire}
Cnbn    nbn     vss     {cwire}
Ct1     t1      vss     {cwire}
Cd1     d1      vss     {cwire}
Cvgw    vg      vss     {cwire}
Cr      r       vss     {cwire}
Cl4     l4      vss     {cwire}
Cl3     l3      vss     {cwire}
Cl2     l2      vss     {cwire}
Cl1     l1      vss     {cwire}
Cl0     l0      vss     {cwire}
Cn3     n3      vss     {cwire}
Cn2     n2      vss     {cwire}
Cn1     n1      vss     {cwire}
Cn0     n0      vss     {cwire}
Csum    sum     vss     {cwire}
Ct2     t2      vss     {cwire}
Cda     da      vss     {cwire}
Cx      x       vss     {cwire}
Cc0b    c0b     vss     {cwire}
Cc1b    c1b     vss     {cwire}
Cm      m       vss     {cwire}
.ends bias

