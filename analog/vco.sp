* ------------------------------------------------------------------------------------------
* vco.sp : three-stage current-starved ring with band bank
* ------------------------------------------------------------------------------------------

.subckt vco vctrl vcal cal band3 band2 band1 band0 en out vdd vss

* ==========================================================================================
* Starving gate select
* ==========================================================================================
* cal inverter
Ncalp  calb  cal   vdd   vdd  pmos_lvt        nfin=1    $ drives four gates only
Ncaln  calb  cal   vss   vss  nmos_lvt        nfin=1    $ drives four gates only
* vctrl gate while cal is low
Nctln  vg    calb  vctrl vss  nmos_lvt        nfin=2    $ passes the low end of the window
Nctlp  vg    cal   vctrl vdd  pmos_lvt        nfin=2    $ passes the high end of the window
* vcal gate while cal is high
Ncaln2 vg    cal   vcal  vss  nmos_lvt        nfin=2    $ same as the vctrl gate
Ncalp2 vg    calb  vcal  vdd  pmos_lvt        nfin=2    $ same as the vctrl gate

* ==========================================================================================
* Ring
* ==========================================================================================
* Widths and capacitors are scaled together to about 1.8 mW at tt, since a ring's phase noise
* falls with its power.
* stage 1, held high while en is low
Np1    n1    out   vdd   vdd  pmos_lvt  l=40n nfin=192  $ rise matched to the starved fall
Npen   n1    en    vdd   vdd  pmos_lvt        nfin=2    $ holds n1 high, speed irrelevant
Nn1    n1    out   e1    vss  nmos_lvt  l=40n nfin=1980 $ gate area is the fixed load, tail sets current
Nnen   e1    en    t1    vss  nmos_lvt        nfin=320  $ wide so stage 1 keeps the others' delay
Ns1    t1    vg    vss   vss  nmos_slvt l=40n nfin=32   $ starving share sets the band span
Nf1    t1    vdd   vss   vss  nmos_lvt  l=40n nfin=96   $ always-on share keeps starving light
* stage 2
Np2    n2    n1    vdd   vdd  pmos_lvt  l=40n nfin=192  $ rise matched to the starved fall
Nn2    n2    n1    t2    vss  nmos_lvt  l=40n nfin=1980 $ gate area is the fixed load, tail sets current
Ns2    t2    vg    vss   vss  nmos_slvt l=40n nfin=32   $ starving share sets the band span
Nf2    t2    vdd   vss   vss  nmos_lvt  l=40n nfin=96   $ always-on share keeps starving light
* stage 3
Np3    out   n2    vdd   vdd  pmos_lvt  l=40n nfin=192  $ rise matched to the starved fall
Nn3    out   n2    t3    vss  nmos_lvt  l=40n nfin=1980 $ gate area is the fixed load, tail sets current
Ns3    t3    vg    vss   vss  nmos_slvt l=40n nfin=32   $ starving share sets the band span
Nf3    t3    vdd   vss   vss  nmos_lvt  l=40n nfin=96   $ always-on share keeps starving light

* ==========================================================================================
* Band bank
* ==========================================================================================
* A high bit opens its switches and floats its capacitors. The unit capacitor makes the top
* step about 6.5 % at tt, the least that still lets the bank cover 4.6 to 5.4 GHz from ss at
* 125 C to ff at -40 C. The fixed load is transistor gate, so the capacitor spread moves only
* the bank.
* band complements
Nbp0   bb0   band0 vdd   vdd  pmos_lvt        nfin=1    $ static gate drive
Nbn0   bb0   band0 vss   vss  nmos_lvt        nfin=1    $ static gate drive
Nbp1   bb1   band1 vdd   vdd  pmos_lvt        nfin=1    $ static gate drive
Nbn1   bb1   band1 vss   vss  nmos_lvt        nfin=1    $ static gate drive
Nbp2   bb2   band2 vdd   vdd  pmos_lvt        nfin=1    $ static gate drive
Nbn2   bb2   band2 vss   vss  nmos_lvt        nfin=1    $ static gate drive
Nbp3   bb3   band3 vdd   vdd  pmos_lvt        nfin=1    $ static gate drive
Nbn3   bb3   band3 vss   vss  nmos_lvt        nfin=1    $ static gate drive
* band bit 0
Cb10   n1    x10   {13.4f*cspread}
Nx10   x10   bb0   vss   vss  nmos_lvt        nfin=16   $ wider adds under 1 % to the bank's range
Cb20   n2    x20   {13.4f*cspread}
Nx20   x20   bb0   vss   vss  nmos_lvt        nfin=16   $ wider adds under 1 % to the bank's range
Cb30   out   x30   {13.4f*cspread}
Nx30   x30   bb0   vss   vss  nmos_lvt        nfin=16   $ wider adds under 1 % to the bank's range
* band bit 1
Cb11   n1    x11   {26.8f*cspread}
Nx11   x11   bb1   vss   vss  nmos_lvt        nfin=32   $ wider adds under 1 % to the bank's range
Cb21   n2    x21   {26.8f*cspread}
Nx21   x21   bb1   vss   vss  nmos_lvt        nfin=32   $ wider adds under 1 % to the bank's range
Cb31   out   x31   {26.8f*cspread}
Nx31   x31   bb1   vss   vss  nmos_lvt        nfin=32   $ wider adds under 1 % to the bank's range
* band bit 2
Cb12   n1    x12   {53.6f*cspread}
Nx12   x12   bb2   vss   vss  nmos_lvt        nfin=64   $ wider adds under 1 % to the bank's range
Cb22   n2    x22   {53.6f*cspread}
Nx22   x22   bb2   vss   vss  nmos_lvt        nfin=64   $ wider adds under 1 % to the bank's range
Cb32   out   x32   {53.6f*cspread}
Nx32   x32   bb2   vss   vss  nmos_lvt        nfin=64   $ wider adds under 1 % to the bank's range
* band bit 3
Cb13   n1    x13   {107.2f*cspread}
Nx13   x13   bb3   vss   vss  nmos_lvt        nfin=128  $ wider adds under 1 % to the bank's range
Cb23   n2    x23   {107.2f*cspread}
Nx23   x23   bb3   vss   vss  nmos_lvt        nfin=128  $ wider adds under 1 % to the bank's range
Cb33   out   x33   {107.2f*cspread}
Nx33   x33   bb3   vss   vss  nmos_lvt        nfin=128  $ wider adds under 1 % to the bank's range

* ==========================================================================================
* Wire loads
* ==========================================================================================
Cwcalb   calb  vss  {cwire}
Cwvg     vg    vss  {cwire}
Cwn1     n1    vss  {cwire}
Cwn2     n2    vss  {cwire}
Cwe1     e1    vss  {cwire}
Cwt1     t1    vss  {cwire}
Cwt2     t2    vss  {cwire}
Cwt3     t3    vss  {cwire}
Cwbb0    bb0   vss  {cwire}
Cwbb1    bb1   vss  {cwire}
Cwbb2    bb2   vss  {cwire}
Cwbb3    bb3   vss  {cwire}
Cwx10    x10   vss  {cwire}
Cwx20    x20   vss  {cwire}
Cwx30    x30   vss  {cwire}
Cwx11    x11   vss  {cwire}
Cwx21    x21   vss  {cwire}
Cwx31    x31   vss  {cwire}
Cwx12    x12   vss  {cwire}
Cwx22    x22   vss  {cwire}
Cwx32    x32   vss  {cwire}
Cwx13    x13   vss  {cwire}
Cwx23    x23   vss  {cwire}
Cwx33    x33   vss  {cwire}

.ends vco
