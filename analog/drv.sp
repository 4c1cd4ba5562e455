* ------------------------------------------------------------------------------------------
* drv.sp : gated two-stage driver into the PHY clock input
* ------------------------------------------------------------------------------------------

.subckt drv in out en vdd vss

* ==========================================================================================
* Gate
* ==========================================================================================
* en low forces x high and so holds out low.
Nna     x       in      mid     vss     nmos_lvt    nfin=5     $ series pair, one fin over the pmos centres the duty
Nnb     mid     en      vss     vss     nmos_lvt    nfin=5     $ matches the input device
Npa     x       in      vdd     vdd     pmos_lvt    nfin=4     $ input load 0.5 fF with the series nmos
Npb     x       en      vdd     vdd     pmos_lvt    nfin=1     $ holds x only, carries no edge

* ==========================================================================================
* Output stage
* ==========================================================================================
Nno     out     x       vss     vss     nmos_lvt    nfin=18    $ 20 fF load in under 30 ps at ss
Npo     out     x       vdd     vdd     pmos_lvt    nfin=24    $ pmos weaker, sized for equal edges

* wire loads
Cx      x       vss     {cwire}
Cmid    mid     vss     {cwire}
.ends drv
