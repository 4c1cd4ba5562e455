* ------------------------------------------------------------------------------------------
* buf.sp : ring tap to rail-to-rail clock
* ------------------------------------------------------------------------------------------

.subckt buf in out en vdd vss

* ==========================================================================================
* Input stage
* ==========================================================================================
* nand of the tap and en, so en low holds out low
Nap    a     in    vdd   vdd  pmos_lvt  nfin=5    $ light load on the ring, ratio centres the duty
Nape   a     en    vdd   vdd  pmos_lvt  nfin=1    $ holds a high while en is low, speed irrelevant
Nan    a     in    s     vss  nmos_lvt  nfin=6    $ stacked pull-down, ratio centres the duty
Nane   s     en    vss   vss  nmos_lvt  nfin=6    $ same as the input device in the stack

* ==========================================================================================
* Output stage
* ==========================================================================================
Nop    out   a     vdd   vdd  pmos_lvt  nfin=14   $ rise under 14 ps into 6 fF at ss
Non    out   a     vss   vss  nmos_lvt  nfin=11   $ fall under 14 ps into 6 fF at ss

* ==========================================================================================
* Wire loads
* ==========================================================================================
Cwa      a     vss  {cwire}
Cws      s     vss  {cwire}

.ends buf
