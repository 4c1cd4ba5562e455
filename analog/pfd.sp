* ------------------------------------------------------------------------------------------
* pfd.sp : tri-state detector of two TSPC flops with delayed reset
* ------------------------------------------------------------------------------------------

.subckt pfd ref div up upb dn dnb en vdd vss

* ==========================================================================================
* Reference flop
* ==========================================================================================
* The data input is tied high, so the first stage only precharges ua1 and reset discharges it.
Nur1    ua0     rst     vdd     vdd     pmos_lvt    nfin=1     $ precharge stack, no edge carried
Nur2    ua1     ref     ua0     vdd     pmos_lvt    nfin=1     $ precharge stack, no edge carried
Nur3    ua1     rst     vss     vss     nmos_lvt    nfin=1     $ reset discharge of ua1
Nup4    ua2     ua1     vdd     vdd     pmos_lvt    nfin=1     $ clears ua2 on reset
Nun5    ua2     ref     ua3     vss     nmos_lvt    nfin=2     $ evaluate stack, sets the ref edge
Nun6    ua3     ua1     vss     vss     nmos_lvt    nfin=2     $ evaluate stack, sets the ref edge

* ==========================================================================================
* Divider flop
* ==========================================================================================
Ndr1    da0     rst     vdd     vdd     pmos_lvt    nfin=1     $ mirror of the reference flop
Ndr2    da1     div     da0     vdd     pmos_lvt    nfin=1     $ mirror of the reference flop
Ndr3    da1     rst     vss     vss     nmos_lvt    nfin=1     $ mirror of the reference flop
Ndp4    da2     da1     vdd     vdd     pmos_lvt    nfin=1     $ mirror of the reference flop
Ndn5    da2     div     da3     vss     nmos_lvt    nfin=2     $ mirror of the reference flop
Ndn6    da3     da1     vss     vss     nmos_lvt    nfin=2     $ mirror of the reference flop

* ==========================================================================================
* Reset through a delay
* ==========================================================================================
* both is high while up and dn are both high. Three inverters and the enable gate stretch the
* overlap past 30 ps at the fast corner, which keeps the pump out of its dead zone.
Nrn1    both    ua2     vss     vss     nmos_lvt    nfin=1     $ nor of the two flop nodes
Nrn2    both    da2     vss     vss     nmos_lvt    nfin=1     $ nor of the two flop nodes
Nrp1    rm      ua2     vdd     vdd     pmos_lvt    nfin=1     $ nor series stack
Nrp2    both    da2     rm      vdd     pmos_lvt    nfin=1     $ nor series stack
Ndl1n   d1      both    vss     vss     nmos_lvt    nfin=1     l=40n  $ delay, long channel
Ndl1p   d1      both    vdd     vdd     pmos_lvt    nfin=1     l=40n  $ delay, long channel
Ndl2n   d2      d1      vss     vss     nmos_lvt    nfin=1     l=40n  $ delay, long channel
Ndl2p   d2      d1      vdd     vdd     pmos_lvt    nfin=1     l=40n  $ delay, long channel
Ndl3n   d3      d2      vss     vss     nmos_lvt    nfin=1     $ delay
Ndl3p   d3      d2      vdd     vdd     pmos_lvt    nfin=1     $ delay
* en low holds rst high, and so holds up and dn low.
Nen1    rst     d3      rn      vss     nmos_lvt    nfin=2     $ nand series stack
Nen2    rn      en      vss     vss     nmos_lvt    nfin=2     $ nand series stack
Nen3    rst     d3      vdd     vdd     pmos_lvt    nfin=2     $ drives both reset gates
Nen4    rst     en      vdd     vdd     pmos_lvt    nfin=1     $ holds rst only, carries no edge

* ==========================================================================================
* Output phases
* ==========================================================================================
* up comes through a pass gate and one inverter, upb through two inverters, so the pairs
* switch together.
Nutn    ut      vdd     ua2     vss     nmos_lvt    nfin=1     $ pass gate matches one inverter
Nutp    ut      vss     ua2     vdd     pmos_lvt    nfin=1     $ pass gate matches one inverter
Nuon    up      ut      vss     vss     nmos_lvt    nfin=2     $ drives the pump switch gates
Nuop    up      ut      vdd     vdd     pmos_lvt    nfin=3     $ pmos weaker, equal edges
Nuin    ui      ua2     vss     vss     nmos_lvt    nfin=1     $ first of two inverters
Nuip    ui      ua2     vdd     vdd     pmos_lvt    nfin=2     $ first of two inverters
Nubn    upb     ui      vss     vss     nmos_lvt    nfin=2     $ drives the pump switch gates
Nubp    upb     ui      vdd     vdd     pmos_lvt    nfin=3     $ pmos weaker, equal edges
Ndtn    dt      vdd     da2     vss     nmos_lvt    nfin=1     $ mirror of the up phases
Ndtp    dt      vss     da2     vdd     pmos_lvt    nfin=1     $ mirror of the up phases
Ndon    dn      dt      vss     vss     nmos_lvt    nfin=2     $ mirror of the up phases
Ndop    dn      dt      vdd     vdd     pmos_lvt    nfin=3     $ mirror of the up phases
Ndin    di      da2     vss     vss     nmos_lvt    nfin=1     $ mirror of the up phases
Ndip    di      da2     vdd     vdd     pmos_lvt    nfin=2     $ mirror of the up phases
Ndbn    dnb     di      vss     vss     nmos_lvt    nfin=2     $ mirror of the up phases
Ndbp    dnb     di      vdd     vdd     pmos_lvt    nfin=3     $ mirror of the up phases

* wire loads
Cua0    ua0     vss     {cwire}
Cua1    ua1     vss     {cwire}
Cua2    ua2     vss     {cwire}
Cua3    ua3     vss     {cwire}
Cda0    da0     vss     {cwire}
Cda1    da1     vss     {cwire}
Cda2    da2     vss     {cwire}
Cda3    da3     vss     {cwire}
Cboth   both    vss     {cwire}
Crm     rm      vss     {cwire}
Cd1     d1      vss     {cwire}
Cd2     d2      vss     {cwire}
Cd3     d3      vss     {cwire}
Crn     rn      vss     {cwire}
Crst    rst     vss     {cwire}
Cut     ut      vss     {cwire}
Cui     ui      vss     {cwire}
Cdt     dt      vss     {cwire}
Cdi     di      vss     {cwire}
.ends pfd
