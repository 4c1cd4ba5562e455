* ------------------------------------------------------------------------------------------
* drv.sp : gated two-stage driver into the PHY clock input
* ------------------------------------------------------------------------------------------

.subckt drv in out en vdd vss

* ==========================================================================================
* Gate
* ==========================================================================================
* en low forces x high and so holds out low. The buffer leaves the clock high for 48.3 to 53.1 %
* of its period at vdd/2 over the corners (drv bench), so the gate's pull-up is as wide as each
* device of the series pair, which takes about 1.1 % off the duty and centres it.
Nna     x       in      mid     vss     nmos_lvt    nfin=5     $ series pair, as wide as the input pmos
Nnb     mid     en      vss     vss     nmos_lvt    nfin=5     $ matches the input device
Npa     x       in      vdd     vdd     pmos_lvt    nfin=5     $ one fin over 4, takes 1.1 % off the duty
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
