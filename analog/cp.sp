* ------------------------------------------------------------------------------------------
* cp.sp : current-steering pump with replica amplifier and trim
* ------------------------------------------------------------------------------------------

.subckt cp up upb dn dnb trim2 trim1 trim0 ibias vctrl en vdd vss

* ==========================================================================================
* Enable
* ==========================================================================================
* en low grounds ibias and lifts vbp, so both currents stop. The unit current then flows to
* ground through Nenn, since a series switch in the diode lifted ibias by up to 0.2 V and
* pushed the bias block's output into triode.
Nenin   enb     en      vss     vss     nmos_lvt    nfin=1     $ static inverter
Nenip   enb     en      vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nenn    ibias   enb     vss     vss     nmos_lvt    nfin=4     $ takes the unit current at 10 mV
Nenp    vbp     en      vdd     vdd     pmos_lvt    nfin=1     $ turns the up source off

* ==========================================================================================
* Trim decode
* ==========================================================================================
* q2, q1 and q0 follow the trim bits and qb2, qb1 and qb0 are their complements. Every trim
* switch below takes its gate from these six nets only.
Nqb2n   qb2     trim2   vss     vss     nmos_lvt    nfin=1     $ static inverter
Nqb2p   qb2     trim2   vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nq2n    q2      qb2     vss     vss     nmos_lvt    nfin=1     $ static inverter
Nq2p    q2      qb2     vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nqb1n   qb1     trim1   vss     vss     nmos_lvt    nfin=1     $ static inverter
Nqb1p   qb1     trim1   vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nq1n    q1      qb1     vss     vss     nmos_lvt    nfin=1     $ static inverter
Nq1p    q1      qb1     vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nqb0n   qb0     trim0   vss     vss     nmos_lvt    nfin=1     $ static inverter
Nqb0p   qb0     trim0   vdd     vdd     pmos_lvt    nfin=1     $ static inverter
Nq0n    q0      qb0     vss     vss     nmos_lvt    nfin=1     $ static inverter
Nq0p    q0      qb0     vdd     vdd     pmos_lvt    nfin=1     $ static inverter

* ==========================================================================================
* Unit current and trim bit 2
* ==========================================================================================
* The diode is 24 fins with q2 low and 15 with it high. The fin ratio 1.600 sits above the
* wanted 1.12^4 = 1.574 because ibias rises with the smaller diode, which costs 1.6 % of output
* current. The nmos mirror devices are 240 nm long, which puts them in moderate inversion
* (gm/Id 13 to 22 /V over the corners). A longer sink would fall into triode at vctrl 0.2 V,
* where its drain already sits at its saturation voltage at code 7 and ss.
Nbd0    ibias   ibias   vss     vss     nmos_lvt    nfin=15    l=240n $ same length as the sink
Nbd1    ibias   gd      vss     vss     nmos_lvt    nfin=9     l=240n $ 24/15 with q2 low
* A pmos pass gated by q2 passes ibias fully, as the gate node draws no current.
Nbdp    gd      q2      ibias   vdd     pmos_lvt    nfin=1     $ no dc current, size free
Nbdn    gd      q2      vss     vss     nmos_lvt    nfin=1     $ no dc current, size free

* ==========================================================================================
* Trim bits 1 and 0
* ==========================================================================================
* The down sink is 67, 75, 84 or 94 fins, steps of 1.119, 1.120 and 1.119. A pass pair sets
* each segment's gate to ibias or vss.
Nga     ibias   q0      ga      vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngaz    ga      qb0     vss     vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngb     ibias   q1      gb      vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngbz    gb      qb1     vss     vss     nmos_lvt    nfin=1     $ no dc current, size free
* The segment on gc is on only for q1 and q0 both high.
Ngc     ga      q1      gc      vss     nmos_lvt    nfin=1     $ no dc current, size free
Ngcz    gc      qb1     vss     vss     nmos_lvt    nfin=1     $ no dc current, size free

* ==========================================================================================
* Down sink
* ==========================================================================================
Ndn0    nb      ibias   vss     vss     nmos_lvt    nfin=67    l=240n $ 36 to 80 uA over trim at tt
Ndna    nb      ga      vss     vss     nmos_lvt    nfin=8     l=240n $ 75/67 = 1.119 step
Ndnb    nb      gb      vss     vss     nmos_lvt    nfin=17    l=240n $ 84/75 = 1.120 step
Ndnc    nb      gc      vss     vss     nmos_lvt    nfin=2     l=240n $ 94/84 = 1.119 step

* ==========================================================================================
* Replica branch and amplifier
* ==========================================================================================
* The replica copies the up source and the down sink, each through a switch held on as the
* pulse closes the real one. The amplifier sets vbp so that rep sits at vctrl, where the two
* copies then carry equal currents. No pulse reaches the replica, so vbp does not follow
* idle through a pulse. A loop closed through idle lifted the up current by up to a fifth
* within a 300 ps pulse and, over a train of pulses, balanced the charge at idle rather than
* the currents.
Nrup    nar     vbp     vdd     vdd     pmos_slvt   nfin=268   l=80n  $ same as the up source, so it carries the pulse current
Nrsu    nar     vss     rep     vdd     pmos_slvt   nfin=32    $ same as the closed up switch
Nrsd    rep     vdd     nbr     vss     nmos_slvt   nfin=48    $ same as the closed down switch
Nrdn0   nbr     ibias   vss     vss     nmos_lvt    nfin=67    l=240n $ same as the down sink
Nrdna   nbr     ga      vss     vss     nmos_lvt    nfin=8     l=240n $ same as the down sink
Nrdnb   nbr     gb      vss     vss     nmos_lvt    nfin=17    l=240n $ same as the down sink
Nrdnc   nbr     gc      vss     vss     nmos_lvt    nfin=2     l=240n $ same as the down sink
* The pair runs in deep weak inversion at 2 to 5 uA a side, so its sources sit high enough for
* the tail at vctrl 0.2 V. A 64-fin pair at twice the current left the tail 30 mV at -40 C and
* let rep fall 95 mV below vctrl, which put the currents 10 % apart at ss.
Npra    xa      rep     ns      vss     nmos_slvt   nfin=256   $ weak inversion, tail keeps 70 mV at vctrl 0.2 V
Nprb    vbp     vctrl   ns      vss     nmos_slvt   nfin=256   $ weak inversion, tail keeps 70 mV at vctrl 0.2 V
Npla    xa      xa      vdd     vdd     pmos_slvt   nfin=16    l=80n  $ matches the vbp diode
Nplb    vbp     vbp     vdd     vdd     pmos_slvt   nfin=16    l=80n  $ each up source is 16.75 of it
* The tail follows the down sink's trim segments at an eighth of its size.
Ntl0    ns      ibias   vss     vss     nmos_lvt    nfin=8     l=240n $ twice the vbp diode current
Ntla    ns      ga      vss     vss     nmos_lvt    nfin=1     l=240n $ tracks trim bit 0
Ntlb    ns      gb      vss     vss     nmos_lvt    nfin=2     l=240n $ tracks trim bit 1
* rep capacitor
* It is the amplifier loop's dominant pole, the value idle carried before.
Crep    rep     vss     {2p*cspread}

* ==========================================================================================
* Idle follower
* ==========================================================================================
* A unity-gain amplifier holds idle at vctrl, so the switches move little charge as they
* steer. It returns the charge that a pulse takes from idle.
Nfa     fx      vctrl   fs      vss     nmos_slvt   nfin=64    $ low vgs leaves the tail headroom at vctrl 0.2 V
Nfb     idle    idle    fs      vss     nmos_slvt   nfin=64    $ matches the vctrl input
Nfla    fx      fx      vdd     vdd     pmos_slvt   nfin=16    l=80n  $ mirror load, saturated up to idle 0.5 V
Nflb    idle    fx      vdd     vdd     pmos_slvt   nfin=16    l=80n  $ matches the mirror diode
Nft     fs      ibias   vss     vss     nmos_lvt    nfin=64    l=240n $ about 50 uA, so idle is back within 5 mV by the next pulse
Cidle   idle    vss     {2p*cspread}

* ==========================================================================================
* Disabled state
* ==========================================================================================
* While en is low idle and rep are tied to vctrl, so neither has to slew back after the enable.
Nhin    idle    enb     vctrl   vss     nmos_lvt    nfin=2     $ off leakage small against the follower
Nhip    idle    en      vctrl   vdd     pmos_lvt    nfin=2     $ off leakage small against the follower
Nhrn    rep     enb     vctrl   vss     nmos_lvt    nfin=2     $ off leakage small against the replica
Nhrp    rep     en      vctrl   vdd     pmos_lvt    nfin=2     $ off leakage small against the replica

* ==========================================================================================
* Up source and steering
* ==========================================================================================
* The up source and the vbp diode are 80 nm long. At 40 nm the source's drain-induced barrier
* lowering made it deliver a quarter more than the diode at vctrl 0.2 V, which left idle 12 mV
* above vctrl and the currents 3 % apart at ss.
* The source stays in weak to moderate inversion (gm/Id 15 to 36 /V), because at vctrl 0.5 V
* and ss it keeps only 0.15 V, about its saturation voltage, and a longer device needs more.
Nup0    na      vbp     vdd     vdd     pmos_slvt   nfin=268   l=80n  $ weak inversion, 0.15 V headroom at ss
Nsu1    na      upb     vctrl   vdd     pmos_slvt   nfin=32    $ 25 mV drop at vctrl 0.5 V and ss
Nsu2    na      up      idle    vdd     pmos_slvt   nfin=32    $ matches the vctrl switch
Nsd1    vctrl   dn      nb      vss     nmos_slvt   nfin=48    $ small drop at vctrl 0.2 V keeps the sink saturated
Nsd2    idle    dnb     nb      vss     nmos_slvt   nfin=48    $ matches the vctrl switch

* wire loads
Cvbp    vbp     vss     {cwire}
Cenb    enb     vss     {cwire}
Cgd     gd      vss     {cwire}
Cqb2    qb2     vss     {cwire}
Cq2     q2      vss     {cwire}
Cqb1    qb1     vss     {cwire}
Cq1     q1      vss     {cwire}
Cqb0    qb0     vss     {cwire}
Cq0     q0      vss     {cwire}
Cga     ga      vss     {cwire}
Cgb     gb      vss     {cwire}
Cgc     gc      vss     {cwire}
Cna     na      vss     {cwire}
Cnb     nb      vss     {cwire}
Cxa     xa      vss     {cwire}
Cns     ns      vss     {cwire}
Cidlew  idle    vss     {cwire}
Crepw   rep     vss     {cwire}
Cnar    nar     vss     {cwire}
Cnbr    nbr     vss     {cwire}
Cfx     fx      vss     {cwire}
Cfs     fs      vss     {cwire}
.ends cp
