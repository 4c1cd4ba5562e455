* ------------------------------------------------------------------------------------------
* cp.sp : current-steering pump with replica amplifier and trim
* ------------------------------------------------------------------------------------------

.subckt cp up upb dn dnb trim2 trim1 trim0 ibias vctrl en vdd vss

* ==========================================================================================
* Enable
* ==========================================================================================
* en low opens the unit current, grounds vbn and lifts vbp, so both currents stop.
Nens    ibias   en      vbn     vss     nmos_lvt    nfin=4     $ 10 uA with a few mV drop
Nenin   enb     en      vss     vss     nmos_lvt    nfin=1     $ static inverter
Nenip   enb     en      vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nenn    vbn     enb     vss     vss     nmos_lvt    nfin=1     $ discharges the bias gates
Nenp    vbp     en      vdd     vdd     pmos_lvt    nfin=1     $ turns the up source off

* ==========================================================================================
* Unit current and trim bit 2
* ==========================================================================================
* The diode is 19 fins with trim2 low and 12 with it high. The fin ratio 1.583 sits above the
* wanted 1.571 because vbn rises with the smaller diode, which costs about 1 % of output current.
Nbd0    vbn     vbn     vss     vss     nmos_lvt    nfin=12    l=40n  $ long channel as the outputs
Nbd1    vbn     gd      vss     vss     nmos_lvt    nfin=7     l=40n  $ 19/12, a 1.571 current step
* A pmos pass gated by trim2 itself passes vbn fully, as the gate node draws no current.
Nbdp    gd      trim2   vbn     vdd     pmos_lvt    nfin=1     $ no dc current, size free
Nbdn    gd      trim2   vss     vss     nmos_lvt    nfin=1     $ no dc current, size free

* ==========================================================================================
* Trim bits 1 and 0
* ==========================================================================================
* The down sink is 134, 150, 168 or 188 fins. A pass pair sets each segment's gate to vbn or vss.
Nt0n    t0b     trim0   vss     vss     nmos_lvt    nfin=1     $ static inverter
Nt0p    t0b     trim0   vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nt1n    t1b     trim1   vss     vss     nmos_lvt    nfin=1     $ static inverter
Nt1p    t1b     trim1   vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nga     vbn     trim0   ga      vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngaz    ga      t0b     vss     vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngb     vbn     trim1   gb      vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngbz    gb      t1b     vss     vss     nmos_lvt    nfin=1     $ no dc current, size free
* The segment on gc is on only for trim1 and trim0 both high.
Ngc     ga      trim1   gc      vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngcz    gc      t1b     vss     vss     nmos_lvt    nfin=1     $ no dc current, size free

* ==========================================================================================
* Down sink
* ==========================================================================================
Ndn0    nb      vbn     vss     vss     nmos_lvt    nfin=134   l=40n  $ 74 to 162 uA over trim at tt
Ndna    nb      ga      vss     vss     nmos_lvt    nfin=16    l=40n  $ 150/134 = 1.119 step
Ndnb    nb      gb      vss     vss     nmos_lvt    nfin=34    l=40n  $ 168/150 = 1.120 step
Ndnc    nb      gc      vss     vss     nmos_lvt    nfin=4     l=40n  $ 188/168 = 1.119 step

* ==========================================================================================
* Replica amplifier
* ==========================================================================================
* The pair compares idle with vctrl and sets the up source through the diode on vbp, so idle
* sits within a few mV of vctrl and the up current equals the down current at vctrl. The diode
* load keeps vbp fast, so the loop starts in a few ns after en rises.
* Its loop runs through the up source rather than a follower on idle, because the up and down
* currents then match by Kirchhoff's law at idle, whatever the sources' output resistance.
Npra    xa      idle    ns      vss     nmos_slvt   nfin=32    $ low vgs leaves the tail headroom
Nprb    vbp     vctrl   ns      vss     nmos_slvt   nfin=32    $ low vgs leaves the tail headroom
Npla    xa      xa      vdd     vdd     pmos_slvt   nfin=16    l=40n  $ matches the vbp diode
Nplb    vbp     vbp     vdd     vdd     pmos_slvt   nfin=16    l=40n  $ up source is 32 of it
* The tail follows the down sink's trim segments at a sixteenth of its size.
Ntl0    ns      vbn     vss     vss     nmos_lvt    nfin=8     l=40n  $ twice the vbp diode current
Ntla    ns      ga      vss     vss     nmos_lvt    nfin=1     l=40n  $ tracks trim bit 0
Ntlb    ns      gb      vss     vss     nmos_lvt    nfin=2     l=40n  $ tracks trim bit 1

* ==========================================================================================
* Up source and steering
* ==========================================================================================
Nup0    na      vbp     vdd     vdd     pmos_slvt   nfin=512   l=40n  $ weak inversion, 0.12 V headroom at ss
Nsu1    na      upb     vctrl   vdd     pmos_slvt   nfin=32    $ 50 mV drop at vctrl 0.5 V and ss
Nsu2    na      up      idle    vdd     pmos_slvt   nfin=32    $ matches the vctrl switch
Nsd1    vctrl   dn      nb      vss     nmos_slvt   nfin=48    $ small drop at vctrl 0.5 V keeps trim steps
Nsd2    idle    dnb     nb      vss     nmos_slvt   nfin=48    $ matches the vctrl switch
* idle capacitor
* It is the amplifier loop's dominant pole and holds idle through one-sided pulses.
Cidle   idle    vss     {2p*cspread}

* wire loads
Cvbn    vbn     vss     {cwire}
Cvbp    vbp     vss     {cwire}
Cenb    enb     vss     {cwire}
Cgd     gd      vss     {cwire}
Ct0b    t0b     vss     {cwire}
Ct1b    t1b     vss     {cwire}
Cga     ga      vss     {cwire}
Cgb     gb      vss     {cwire}
Cgc     gc      vss     {cwire}
Cna     na      vss     {cwire}
Cnb     nb      vss     {cwire}
Cxa     xa      vss     {cwire}
Cns     ns      vss     {cwire}
Cidlew  idle    vss     {cwire}
.ends cp
