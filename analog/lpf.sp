* ------------------------------------------------------------------------------------------
* lpf.sp : second-order loop filter with precharge switches
* ------------------------------------------------------------------------------------------

.subckt lpf vctrl vpre pchg vdd vss

* ==========================================================================================
* Filter
* ==========================================================================================
R1      vctrl   c1t     {1.9k*rspread}
C1      c1t     vss     {120p*cspread}
C2      vctrl   vss     {6p*cspread}

* ==========================================================================================
* Precharge
* ==========================================================================================
* Each gate's off state holds its gate 0.17 V or more beyond the signal, so leakage is small.
Npcn    pchgb   pchg    vss     vss     nmos_lvt    nfin=3     $ pulls 132 pfet gates low as pchg rises
Npcp    pchgb   pchg    vdd     vdd     pmos_lvt    nfin=4     $ pchgb rises in 49 ps at ss onto 132 fins
* C1 gate
Nc1n    vpre    pchg    c1t     vss     nmos_slvt   nfin=80    $ falling full-scale step settles in 76 ns at ss
Nc1p    vpre    pchgb   c1t     vdd     pmos_slvt   nfin=120   $ rising one in 76 ns at ss, 160 overshoots at ff
* C2 gate
Nc2n    vpre    pchg    vctrl   vss     nmos_slvt   nfin=12    $ C2 is a twentieth of C1
Nc2p    vpre    pchgb   vctrl   vdd     pmos_slvt   nfin=12    $ C2 is a twentieth of C1

* wire loads
Cc1t    c1t     vss     {cwire}
Cpchgb  pchgb   vss     {cwire}
.ends lpf
