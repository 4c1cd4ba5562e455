* ------------------------------------------------------------------------------------------
* bias.sp : unit current, precharge tap buffer and calibration taps
* ------------------------------------------------------------------------------------------

.subckt bias en ibias vpre vcal vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vsel0 csel1 csel0 vdd vss

* ==========================================================================================
* Enable
* ==========================================================================================
Nenn    enb     en      vss     vss     nmos_lvt    nfin=1              $ static logic, minimum
Nenp    enb     en      vdd     vdd     pmos_lvt    nfin=1              $ static logic, minimum
Nfoot   vsse    en      vss     vss     nmos_lvt    nfin=64             $ 3 uA of taps, drop 0.2 mV
Nhead   vdde    enb     vdd     vdd     pmos_lvt    nfin=32             $ 0.6 uA of ladder, drop 0.1 mV

* ==========================================================================================
* Tap string
* ==========================================================================================
* Taps at 20, 30, 35, 42 and 50 seventieths of the supply. The 245 k total keeps vcal's
* source near 61 k, so the ring's gates settle in a few nanoseconds.
Rs5     vdd     hi      {70k*rspread}
Rs4     hi      ref     {28k*rspread}
Rs3     ref     mid     {24.5k*rspread}
Rs2     mid     kref    {17.5k*rspread}
Rs1     kref    lo      {35k*rspread}
Rs0     lo      vsse    {70k*rspread}

* ==========================================================================================
* Amplifier bias
* ==========================================================================================
Nbd     nb      nb      vdd     vdd     pmos_lvt    nfin=1              $ 2 uA reference diode
Rbias   nb      nbs     {220k*rspread}
Nbsw    nbs     en      vss     vss     nmos_lvt    nfin=2              $ switch, drop negligible
Nbof    nb      en      vdd     vdd     pmos_lvt    nfin=1              $ parks the tails off
Nbm     nbn     nb      vdd     vdd     pmos_lvt    nfin=1              $ copy for the nmos tail
Nbn     nbn     nbn     vss     vss     nmos_lvt    nfin=1     l=160n   $ long for matched tail copies

* ==========================================================================================
* Unit current
* ==========================================================================================
* The amplifier holds r at kref, so the unit current is 3/7 of VDD over Rb and follows the
* filter resistor's spread. Its loads run at the density of Nref, so vg sits near d1 and the
* amplifier's systematic offset stays below 3 mV. Rd lifts Nref's drain to the pump diode's
* voltage, so Nout copies at the same drain voltage.
Nut     t1      nbn     vss     vss     nmos_lvt    nfin=4     l=160n   $ 7 uA tail
Nui1    d1      r       t1      vss     nmos_slvt   nfin=16    l=80n    $ low threshold leaves the tail 0.13 V
Nui2    vg      kref    t1      vss     nmos_slvt   nfin=16    l=80n    $ matched to Nui1
Nul1    d1      d1      vdd     vdd     pmos_rvt    nfin=2     l=40n    $ density of Nref
Nul2    vg      d1      vdd     vdd     pmos_rvt    nfin=2     l=40n    $ matched to Nul1
Nref    rd      vg      vdd     vdd     pmos_rvt    nfin=8     l=80n    $ moderate inversion, 84 mV spare at ss/125 C
Rd      rd      r       {1.8k*rspread}
Rb      r       vss     {23.2k*rspread}
Nout    ibias   vg      vdd     vdd     pmos_rvt    nfin=8     l=80n    $ 1 to 1 copy into the pump
Ngof    vg      en      vdd     vdd     pmos_lvt    nfin=1              $ ibias off when disabled
* dominant pole of the unit loop
Cvg     vg      vdd     {20f*cspread}

* ==========================================================================================
* Precharge tap ladder
* ==========================================================================================
* An R-2R ladder driven by the inverted code feeds the summing node of an inverting amplifier
* held at the ref tap, which maps code 0 to 127 onto 2/7 to 5/7 of VDD.
Nd6n    l6      vsel6   vss     vss     nmos_lvt    nfin=2              $ on-resistance 0.2 % of 2R
Nd6p    l6      vsel6   vdde    vdd     pmos_lvt    nfin=4              $ twice the nfet, equal edges
Nd5n    l5      vsel5   vss     vss     nmos_lvt    nfin=2              $ on-resistance 0.2 % of 2R
Nd5p    l5      vsel5   vdde    vdd     pmos_lvt    nfin=4              $ twice the nfet, equal edges
Nd4n    l4      vsel4   vss     vss     nmos_lvt    nfin=1              $ lower bits weigh less
Nd4p    l4      vsel4   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd3n    l3      vsel3   vss     vss     nmos_lvt    nfin=1              $ lower bits weigh less
Nd3p    l3      vsel3   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd2n    l2      vsel2   vss     vss     nmos_lvt    nfin=1              $ lower bits weigh less
Nd2p    l2      vsel2   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd1n    l1      vsel1   vss     vss     nmos_lvt    nfin=1              $ lower bits weigh less
Nd1p    l1      vsel1   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Nd0n    l0      vsel0   vss     vss     nmos_lvt    nfin=1              $ lower bits weigh less
Nd0p    l0      vsel0   vdde    vdd     pmos_lvt    nfin=2              $ twice the nfet, equal edges
Ntm     lt      vdd     vss     vss     nmos_lvt    nfin=1              $ matches a leg's low switch
Rl6     l6      sum     {2meg*rspread}
Rl5     l5      n5      {2meg*rspread}
Rl4     l4      n4      {2meg*rspread}
Rl3     l3      n3      {2meg*rspread}
Rl2     l2      n2      {2meg*rspread}
Rl1     l1      n1      {2meg*rspread}
Rl0     l0      n0      {2meg*rspread}
Rt0     lt      n0      {2meg*rspread}
Rr0     n0      n1      {1meg*rspread}
Rr1     n1      n2      {1meg*rspread}
Rr2     n2      n3      {1meg*rspread}
Rr3     n3      n4      {1meg*rspread}
Rr4     n4      n5      {1meg*rspread}
Rr5     n5      sum     {1meg*rspread}
* The exact map needs Rf at 3/7 * 128/127 of the ladder's R and 0.3622 of Rx. Rf sits 0.4 %
* higher and Rx 0.5 % higher, which centres the buffer's finite gain error over the corners.
Rf      vpre    sum     {433.6k*rspread}
Rx      sum     vdde    {1199.0k*rspread}

* ==========================================================================================
* Precharge tap buffer
* ==========================================================================================
* input stage
Ntl     t2      nbn     vss     vss     nmos_lvt    nfin=15    l=160n   $ 27 uA tail
Nia     da      sum     t2      vss     nmos_slvt   nfin=24    l=160n   $ long for gain, low threshold for the tail
Nib     x       ref     t2      vss     nmos_slvt   nfin=24    l=160n   $ matched to Nia
Nla     da      da      vdd     vdd     pmos_lvt    nfin=48    l=160n   $ long for gain, same density as the pull-up
Nlb     x       da      vdd     vdd     pmos_lvt    nfin=48    l=160n   $ matched to Nla
* Miller and feedback capacitors
* Cf across Rf filters the ladder's glitch on the carry from 63 to 64, which kicked vpre by
* 4 LSB and C1 by 1 LSB at ff without it.
Cc      x       vpre    {225f*cspread}
Cf      vpre    sum     {12f*cspread}   $ least that holds C1 within 0.5 LSB on the carry at every corner

* output stage
* The pull-up is a scaled copy of the load, so x sits at da when idle and the pair carries no
* systematic offset. The pull-down sinks I0 = 32 uA less twice a 1/22 copy of the pull-up
* current, times 50. Idle, that balances the pull-up at about 300 uA, and it rises to 1.6 mA
* when a falling step turns the pull-up off. A class A pull-down of 300 uA slewed C1 0.3 V in
* 120 to 144 ns, and a pull-down coupled from x kept a charge that moved vpre by millivolts
* for a microsecond after each step.
Nmp     vpre    x       vdd     vdd     pmos_lvt    nfin=528   l=80n    $ 22 times the load current, 300 uA idle
Nxof    x       en      vdd     vdd     pmos_lvt    nfin=1              $ pull-up off when disabled
Nq      q       x       vdd     vdd     pmos_lvt    nfin=24    l=80n    $ 1/22 copy of the pull-up, 14 uA idle
Nqd     q       q       vss     vss     nmos_lvt    nfin=4     l=80n    $ long for a matched copy
Nqm     w       q       vss     vss     nmos_lvt    nfin=8     l=80n    $ takes twice the copy from I0
Nw0     w       nb      vdd     vdd     pmos_lvt    nfin=16             $ I0, 16 copies of the 2 uA reference
Nwd     w       w       vss     vss     nmos_lvt    nfin=2              $ 6 uA idle, 32 uA on a falling step
Nmn     vpre    w       vss     vss     nmos_lvt    nfin=100            $ 50 times Nwd, 1.6 mA slews C1 0.3 V in 25 ns

* ==========================================================================================
* Calibration taps
* ==========================================================================================
Nc0n    c0b     csel0   vss     vss     nmos_lvt    nfin=1              $ static logic, minimum
Nc0p    c0b     csel0   vdd     vdd     pmos_lvt    nfin=1              $ static logic, minimum
Nc1n    c1b     csel1   vss     vss     nmos_lvt    nfin=1              $ static logic, minimum
Nc1p    c1b     csel1   vdd     vdd     pmos_lvt    nfin=1              $ static logic, minimum
Nslo    m       c0b     lo      vss     nmos_lvt    nfin=2              $ nmos passes the low tap well
Nsmid   m       c0b     mid     vdd     pmos_lvt    nfin=2              $ 0.35 V of drive, 61 k tap dominates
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
Card    rd      vss     1f
Cal6    l6      vss     1f
Cal5    l5      vss     1f
Cal4    l4      vss     1f
Cal3    l3      vss     1f
Cal2    l2      vss     1f
Cal1    l1      vss     1f
Cal0    l0      vss     1f
Calt    lt      vss     1f
Cat2    t2      vss     1f
Cada    da      vss     1f
Caq     q       vss     1f
Caw     w       vss     1f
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
Crd     rd      vss     {cwire}
Cl6     l6      vss     {cwire}
Cl5     l5      vss     {cwire}
Cl4     l4      vss     {cwire}
Cl3     l3      vss     {cwire}
Cl2     l2      vss     {cwire}
Cl1     l1      vss     {cwire}
Cl0     l0      vss     {cwire}
Clt     lt      vss     {cwire}
Cn5     n5      vss     {cwire}
Cn4     n4      vss     {cwire}
Cn3     n3      vss     {cwire}
Cn2     n2      vss     {cwire}
Cn1     n1      vss     {cwire}
Cn0     n0      vss     {cwire}
Csum    sum     vss     {cwire}
Ct2     t2      vss     {cwire}
Cda     da      vss     {cwire}
Cx      x       vss     {cwire}
Cq      q       vss     {cwire}
Cw      w       vss     {cwire}
Cc0b    c0b     vss     {cwire}
Cc1b    c1b     vss     {cwire}
Cm      m       vss     {cwire}
.ends bias
