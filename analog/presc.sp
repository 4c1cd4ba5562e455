* ------------------------------------------------------------------------------------------------
* presc.sp : E-TSPC dual-modulus prescaler dividing by 16 or 17
* ------------------------------------------------------------------------------------------------

.subckt presc clk mc en rst div cnt vdd vss

* ================================================================================================
* Enable and reset request
* ================================================================================================
* run is high while rst is low and en is high, enb holds the divide-by-2 as well
Nenbn   enb     en      vss     vss     nmos_lvt    nfin=1     $ static control, minimum
Nenbp   enb     en      vdd     vdd     pmos_lvt    nfin=1     $ static control, minimum
Nrunn1  run     rst     vss     vss     nmos_lvt    nfin=1     $ static control, minimum
Nrunn2  run     enb     vss     vss     nmos_lvt    nfin=1     $ static control, minimum
Nrunp1  runm    rst     vdd     vdd     pmos_lvt    nfin=1     $ static control, minimum
Nrunp2  run     enb     runm    vdd     pmos_lvt    nfin=1     $ static control, minimum

* ================================================================================================
* Release retimed to a fall of h
* ================================================================================================
* r and rb hold the 4/5 stage and the divide-by-4. A release just after a rise of h, while the
* 4/5 stage evaluates, leaves it in a wrong state, so r and rb follow the request at once but
* clear only on a rise of cnt (the complement of h), and the stage starts from a whole low half
* of h. The flop is clocked from cnt to leave h's load unchanged, and late lags cnt by one
* inverter, so the slave holds before the master clears at each rise of h.
Nlaten  late    cnt     vss     vss     nmos_lvt    nfin=1     $ two gate loads, a half period to settle
Nlatep  late    cnt     vdd     vdd     pmos_lvt    nfin=1     $ two gate loads, a half period to settle
* master, hold = not(run.(holdb + late)): set by the request, cleared while late is high
Nholdn1 hold    run     holdm1  vss     nmos_lvt    nfin=1     $ static latch, minimum
Nholdn2 holdm1  holdb   vss     vss     nmos_lvt    nfin=1     $ static latch, minimum
Nholdn3 holdm1  late    vss     vss     nmos_lvt    nfin=1     $ static latch, minimum
Nholdp1 hold    run     vdd     vdd     pmos_lvt    nfin=1     $ static latch, minimum
Nholdp2 holdm2  holdb   vdd     vdd     pmos_lvt    nfin=1     $ static latch, minimum
Nholdp3 hold    late    holdm2  vdd     pmos_lvt    nfin=1     $ static latch, minimum
Nholdbn holdb   hold    vss     vss     nmos_lvt    nfin=1     $ static latch, minimum
Nholdbp holdb   hold    vdd     vdd     pmos_lvt    nfin=1     $ static latch, minimum
* slave, r = not(holdb.(rb + cnt)): set while hold is high, follows it while cnt is high
Nrn1    r       holdb   rm1     vss     nmos_lvt    nfin=1     $ minimum, the release has a half period to settle
Nrn2    rm1     rb      vss     vss     nmos_lvt    nfin=1     $ static latch, minimum
Nrn3    rm1     cnt     vss     vss     nmos_lvt    nfin=1     $ minimum, the release has a half period to settle
Nrp1    r       holdb   vdd     vdd     pmos_lvt    nfin=1     $ minimum, sets r with the request
Nrp2    rm2     rb      vdd     vdd     pmos_lvt    nfin=1     $ static latch, minimum
Nrp3    r       cnt     rm2     vdd     pmos_lvt    nfin=1     $ static latch, minimum
Nrbn    rb      r       vss     vss     nmos_lvt    nfin=1     $ drives five gates, minimum
Nrbp    rb      r       vdd     vdd     pmos_lvt    nfin=1     $ drives five gates, minimum

* ================================================================================================
* Divide-by-2 at the full clock rate
* ================================================================================================
* p half latch
Nt2pa   t2a     t2q     vdd     vdd     pmos_lvt    nfin=2     $ two-stack rise within a half period at 8.5 GHz
Nt2pb   t2x     clk     t2a     vdd     pmos_lvt    nfin=2     $ two-stack rise within a half period at 8.5 GHz
Nt2na   t2x     t2q     vss     vss     nmos_lvt    nfin=1     $ falls within a whole period
* n dynamic
Nt2pc   t2y     clk     vdd     vdd     pmos_lvt    nfin=2     $ precharge within a half period
Nt2nb   t2y     t2x     t2b     vss     nmos_lvt    nfin=2     $ evaluation is the speed path
Nt2nc   t2b     clk     vss     vss     nmos_lvt    nfin=2     $ evaluation is the speed path
Nt2nd   t2y     enb     t2b     vss     nmos_lvt    nfin=1     $ holds t2y low while disabled, no edge
* n latch
Nt2pd   t2q     t2y     vdd     vdd     pmos_lvt    nfin=2     $ drives the clock buffer input
Nt2ne   t2q     clk     t2c     vss     nmos_lvt    nfin=2     $ drives the clock buffer input
Nt2nf   t2c     t2y     vss     vss     nmos_lvt    nfin=2     $ drives the clock buffer input
Nt2pe   t2q     en      vdd     vdd     pmos_lvt    nfin=1     $ holds t2q high while disabled, no edge

* ================================================================================================
* Half-rate clock and counter output
* ================================================================================================
* hb and h are both static, so disabled h rests high and the 4/5 stage can be held
Nhbn    hb      t2q     vss     vss     nmos_lvt    nfin=2     $ light load on the dynamic t2q
Nhbp    hb      t2q     vdd     vdd     pmos_lvt    nfin=2     $ light load on the dynamic t2q
Nhn     h       hb      vss     vss     nmos_lvt    nfin=4     $ drives eighteen clock gates of the 4/5 stage
Nhp     h       hb      vdd     vdd     pmos_lvt    nfin=4     $ drives eighteen clock gates of the 4/5 stage
Ncntn   cnt     h       vss     vss     nmos_lvt    nfin=2     $ 2 fF counter load
Ncntp   cnt     h       vdd     vdd     pmos_lvt    nfin=2     $ 2 fF counter load

* ================================================================================================
* Half-rate 4/5 state machine, A+ = NOR(A, C), B+ = NOR(B, A.C), C+ = B.D
* ================================================================================================
* the synchronous counter of "A 4 GHz Dual Modulus Divider-by 32/33 Prescaler in 0.35 um CMOS
* Technology", section 3, clocked by h at half the clock rate
* BLA, p half latch with merged NOR
Nxap1   xam1    a       vdd     vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxap2   xam2    c       xam1    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxap3   xa      h       xam2    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxan1   xa      a       vss     vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
Nxan2   xa      c       vss     vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
* BLA, n dynamic and n latch
Nyap    ya      h       vdd     vdd     pmos_lvt    nfin=1     $ precharge has a half period
Nyan1   ya      xa      yam     vss     nmos_lvt    nfin=1     $ minimum
Nyan2   yam     h       vss     vss     nmos_lvt    nfin=1     $ minimum
Nyanr   ya      r       yam     vss     nmos_lvt    nfin=1     $ holds A = 1 in reset, no edge
Nqap    a       ya      vdd     vdd     pmos_lvt    nfin=1     $ minimum, four gate loads
Nqan1   a       h       qam     vss     nmos_lvt    nfin=1     $ minimum, four gate loads
Nqan2   qam     ya      vss     vss     nmos_lvt    nfin=1     $ minimum, four gate loads

* BLB, p half latch with merged NOR(B, A.C)
Nxbp1   xbm1    b       vdd     vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxbp2   xbm2    a       xbm1    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxbp3   xbm2    c       xbm1    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxbp4   xb      h       xbm2    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxbn1   xb      b       vss     vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
Nxbn2   xb      a       xbm3    vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
Nxbn3   xbm3    c       vss     vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
* xbm3 is cleared while h is high, else its charge lifts xb during evaluation when A rises
Nxbn4   xbm3    h       vss     vss     nmos_lvt    nfin=1     $ minimum, clears a small node
* BLB, n dynamic and n latch
Nybp    yb      h       vdd     vdd     pmos_lvt    nfin=1     $ precharge has a half period
Nybn1   yb      xb      ybm     vss     nmos_lvt    nfin=1     $ minimum
Nybn2   ybm     h       vss     vss     nmos_lvt    nfin=1     $ minimum
Nybnr   yb      r       ybm     vss     nmos_lvt    nfin=1     $ holds B = 1 in reset, no edge
Nqbp    b       yb      vdd     vdd     pmos_lvt    nfin=1     $ minimum, six gate loads
Nqbn1   b       h       qbm     vss     nmos_lvt    nfin=1     $ minimum, six gate loads
Nqbn2   qbm     yb      vss     vss     nmos_lvt    nfin=1     $ minimum, six gate loads

* BLC, p half latch with merged NOR(not B, not D)
Nxcp1   xcm1    bb      vdd     vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxcp2   xcm2    db      xcm1    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxcp3   xc      h       xcm2    vdd     pmos_lvt    nfin=1     $ three-stack rise has a whole half period
Nxcn1   xc      bb      vss     vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
Nxcn2   xc      db      vss     vss     nmos_lvt    nfin=1     $ minimum, fall has a whole period
* BLC, n dynamic and n latch, C is the critical node with four gate loads
Nycp    yc      h       vdd     vdd     pmos_lvt    nfin=1     $ precharge has a half period
Nycpr   yc      rb      vdd     vdd     pmos_lvt    nfin=1     $ holds C = 0 in reset, xc is low then
Nycn1   yc      xc      ycm     vss     nmos_lvt    nfin=1     $ minimum
Nycn2   ycm     h       vss     vss     nmos_lvt    nfin=1     $ minimum
Nqcp    c       yc      vdd     vdd     pmos_lvt    nfin=1     $ four gate loads, a whole period to settle
Nqcn1   c       h       qcm     vss     nmos_lvt    nfin=1     $ four gate loads, a whole period to settle
Nqcn2   qcm     yc      vss     vss     nmos_lvt    nfin=1     $ four gate loads, a whole period to settle

* ================================================================================================
* Shared output, A while h is high and B while h is low
* ================================================================================================
* Each fo latch takes its data from a node that holds through its own phase (la, bb) and is
* turned off in the other phase by a gate at the rail (h, ya, zb). A latch fed from a dynamic
* node alone pulls o the wrong way until that node has evaluated.
* A fall of h comes one stage sooner after clk than a rise, so o falls five stages after clk in
* both loops of the 4/5 stage.
* la, p latch of xa: not(A) held while h is high, as xa can only fall then
Nlap1   lam1    xa      vdd     vdd     pmos_lvt    nfin=1     $ minimum, a whole half period
Nlap2   la      h       lam1    vdd     pmos_lvt    nfin=1     $ minimum, clock at la so lam1 never shares
Nlan    la      xa      vss     vss     nmos_lvt    nfin=1     $ minimum, a whole half period
Nlapr   la      rb      vdd     vdd     pmos_lvt    nfin=1     $ holds o low while h is high in reset
* n fo latch, A while h is high
Nop1    o       la      om1     vdd     pmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
Nop2    om1     ya      vdd     vdd     pmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
Non1    o       la      om2     vss     nmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
Non2    om2     h       vss     vss     nmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
* bb and zb, not(B) held while h is low and NOR(h, B)
Nbbn    bb      b       vss     vss     nmos_lvt    nfin=1     $ minimum, a whole half period
Nbbp    bb      b       vdd     vdd     pmos_lvt    nfin=1     $ minimum, a whole half period
Nzbp1   zbm     h       vdd     vdd     pmos_lvt    nfin=2     $ two-stack rise sets the p latch's fall
Nzbp2   zb      b       zbm     vdd     pmos_lvt    nfin=2     $ two-stack rise sets the p latch's fall
Nzbn1   zb      h       vss     vss     nmos_lvt    nfin=2     $ clears zb soon after h rises, against a fight on o
Nzbn2   zb      b       vss     vss     nmos_lvt    nfin=1     $ static, holds zb low for B = 1
* p fo latch, B while h is low
Nop3    o       bb      om3     vdd     pmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
Nop4    om3     h       vdd     vdd     pmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
Non3    o       bb      om4     vss     nmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4
Non4    om4     zb      vss     vss     nmos_lvt    nfin=2     $ output edge near 10 ps into the divide-by-4

* ================================================================================================
* Divide-by-5 request, db = not(mc.q2.(not q1))
* ================================================================================================
Nen1    e       mc      em      vss     nmos_lvt    nfin=1     $ static, changes once a cycle
Nen2    em      q2      vss     vss     nmos_lvt    nfin=1     $ static, changes once a cycle
Nep1    e       mc      vdd     vdd     pmos_lvt    nfin=1     $ static, changes once a cycle
Nep2    e       q2      vdd     vdd     pmos_lvt    nfin=1     $ static, changes once a cycle
Ndn1    d       e       vss     vss     nmos_lvt    nfin=1     $ minimum, three periods to settle
Ndn2    d       q1      vss     vss     nmos_lvt    nfin=1     $ minimum, three periods to settle
Ndp1    dm      e       vdd     vdd     pmos_lvt    nfin=1     $ minimum, three periods to settle
Ndp2    d       q1      dm      vdd     pmos_lvt    nfin=1     $ minimum, three periods to settle
Ndbn    db      d       vss     vss     nmos_lvt    nfin=1     $ minimum, three periods to settle
Ndbp    db      d       vdd     vdd     pmos_lvt    nfin=1     $ minimum, three periods to settle

* ================================================================================================
* Asynchronous divide-by-4
* ================================================================================================
* first stage toggles on the falling edge of o
Nf1p1   f1x     q1      vdd     vdd     pmos_lvt    nfin=1     $ minimum, quarter rate
Nf1n1   f1x     o       f1m1    vss     nmos_lvt    nfin=1     $ minimum, quarter rate
Nf1n2   f1m1    q1      vss     vss     nmos_lvt    nfin=1     $ minimum, quarter rate
* clock at the rail in the p dynamic and at the output in the p latch, against charge sharing
Nf1p2   f1m2    o       vdd     vdd     pmos_lvt    nfin=1     $ minimum, quarter rate
Nf1p3   f1y     f1x     f1m2    vdd     pmos_lvt    nfin=1     $ minimum, quarter rate
Nf1pr   f1y     rb      f1m2    vdd     pmos_lvt    nfin=1     $ holds q1 = 0 in reset, o is low then
Nf1n3   f1y     o       vss     vss     nmos_lvt    nfin=1     $ minimum, quarter rate
Nf1p4   f1m3    f1y     vdd     vdd     pmos_lvt    nfin=1     $ minimum, quarter rate
Nf1p5   q1      o       f1m3    vdd     pmos_lvt    nfin=1     $ minimum, quarter rate
Nf1n4   q1      f1y     vss     vss     nmos_lvt    nfin=1     $ minimum, quarter rate
* second stage toggles on the rising edge of q1
Nf2p1   f2m1    q2      vdd     vdd     pmos_lvt    nfin=1     $ minimum, eighth rate
Nf2p2   f2x     q1      f2m1    vdd     pmos_lvt    nfin=1     $ minimum, eighth rate
Nf2n1   f2x     q2      vss     vss     nmos_lvt    nfin=1     $ minimum, eighth rate
Nf2p3   f2y     q1      vdd     vdd     pmos_lvt    nfin=1     $ minimum, eighth rate
Nf2n2   f2y     f2x     f2m2    vss     nmos_lvt    nfin=1     $ minimum, eighth rate
Nf2n3   f2m2    q1      vss     vss     nmos_lvt    nfin=1     $ minimum, eighth rate
Nf2p4   q2      f2y     vdd     vdd     pmos_lvt    nfin=1     $ minimum, eighth rate
Nf2n4   q2      q1      f2m3    vss     nmos_lvt    nfin=1     $ minimum, eighth rate
Nf2n5   f2m3    f2y     vss     vss     nmos_lvt    nfin=1     $ minimum, eighth rate
Nf2nr   q2      r       vss     vss     nmos_lvt    nfin=1     $ holds q2 = 0 in reset, q1 is low then

* ================================================================================================
* Output buffer
* ================================================================================================
Nq2bn   q2b     q2      vss     vss     nmos_lvt    nfin=1     $ light load on the dynamic q2
Nq2bp   q2b     q2      vdd     vdd     pmos_lvt    nfin=1     $ light load on the dynamic q2
Ndivn   div     q2b     vss     vss     nmos_lvt    nfin=2     $ 3 fF load, edge near 20 ps
Ndivp   div     q2b     vdd     vdd     pmos_lvt    nfin=2     $ 3 fF load, edge near 20 ps

* wire loads
Cenb    enb     vss     {cwire}
Crun    run     vss     {cwire}
Crunm   runm    vss     {cwire}
Clate   late    vss     {cwire}
Chold   hold    vss     {cwire}
Choldb  holdb   vss     {cwire}
Choldm1 holdm1  vss     {cwire}
Choldm2 holdm2  vss     {cwire}
Crm1    rm1     vss     {cwire}
Crm2    rm2     vss     {cwire}
Crb     rb      vss     {cwire}
Cr      r       vss     {cwire}
Ct2a    t2a     vss     {cwire}
Ct2b    t2b     vss     {cwire}
Ct2c    t2c     vss     {cwire}
Ct2x    t2x     vss     {cwire}
Ct2y    t2y     vss     {cwire}
Ct2q    t2q     vss     {cwire}
Chb     hb      vss     {cwire}
Ch      h       vss     {cwire}
Cxam1   xam1    vss     {cwire}
Cxam2   xam2    vss     {cwire}
Cxa     xa      vss     {cwire}
Cya     ya      vss     {cwire}
Cyam    yam     vss     {cwire}
Ca      a       vss     {cwire}
Cqam    qam     vss     {cwire}
Cxbm1   xbm1    vss     {cwire}
Cxbm2   xbm2    vss     {cwire}
Cxbm3   xbm3    vss     {cwire}
Cxb     xb      vss     {cwire}
Cyb     yb      vss     {cwire}
Cybm    ybm     vss     {cwire}
Cb      b       vss     {cwire}
Cqbm    qbm     vss     {cwire}
Cxcm1   xcm1    vss     {cwire}
Cxcm2   xcm2    vss     {cwire}
Cxc     xc      vss     {cwire}
Cyc     yc      vss     {cwire}
Cycm    ycm     vss     {cwire}
Cqcm    qcm     vss     {cwire}
Cc      c       vss     {cwire}
Co      o       vss     {cwire}
Clam1   lam1    vss     {cwire}
Cla     la      vss     {cwire}
Com1    om1     vss     {cwire}
Com2    om2     vss     {cwire}
Cbb     bb      vss     {cwire}
Czbm    zbm     vss     {cwire}
Czb     zb      vss     {cwire}
Com3    om3     vss     {cwire}
Com4    om4     vss     {cwire}
Ce      e       vss     {cwire}
Cem     em      vss     {cwire}
Cd      d       vss     {cwire}
Cdm     dm      vss     {cwire}
Cdb     db      vss     {cwire}
Cf1x    f1x     vss     {cwire}
Cf1y    f1y     vss     {cwire}
Cf1m1   f1m1    vss     {cwire}
Cf1m2   f1m2    vss     {cwire}
Cf1m3   f1m3    vss     {cwire}
Cq1     q1      vss     {cwire}
Cf2x    f2x     vss     {cwire}
Cf2y    f2y     vss     {cwire}
Cf2m1   f2m1    vss     {cwire}
Cf2m2   f2m2    vss     {cwire}
Cf2m3   f2m3    vss     {cwire}
Cq2     q2      vss     {cwire}
Cq2b    q2b     vss     {cwire}
.ends presc
