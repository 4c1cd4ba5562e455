* ------------------------------------------------------------------------------------------
* vco.sp : three-stage current-starved ring with band bank
* ------------------------------------------------------------------------------------------

.subckt vco vctrl vcal cal band3 band2 band1 band0 en out vdd vss

* ==========================================================================================
* Enable
* ==========================================================================================
* Two inverters give the enable's clean rails. Every device that en reaches is off or held at a
* rail while the ring runs, so ripple on en does not tune the ring.
Nenbp  enb   en    vdd   vdd  pmos_lvt        nfin=1    $ drives gates only
Nenbn  enb   en    vss   vss  nmos_lvt        nfin=1    $ drives gates only
Nenpp  enp   enb   vdd   vdd  pmos_lvt        nfin=2    $ drives the fixed tail gates
Nenpn  enp   enb   vss   vss  nmos_lvt        nfin=2    $ drives the fixed tail gates
* The two rails reach some sixty gates across the block, so each carries its run of wire.
Cenb   enb   vss   {5f*cspread}
Cenp   enp   vss   {5f*cspread}

* ==========================================================================================
* Control select
* ==========================================================================================
Ncalp  calb  cal   vdd   vdd  pmos_lvt        nfin=1    $ drives four gates only
Ncaln  calb  cal   vss   vss  nmos_lvt        nfin=1    $ drives four gates only
* vctrl while cal is low
Nctln  vg    calb  vctrl vss  nmos_lvt        nfin=2    $ passes the low end of the window
Nctlp  vg    cal   vctrl vdd  pmos_lvt        nfin=2    $ passes the high end of the window
* vcal while cal is high
Ncaln2 vg    cal   vcal  vss  nmos_lvt        nfin=2    $ same as the vctrl gate
Ncalp2 vg    calb  vcal  vdd  pmos_lvt        nfin=2    $ same as the vctrl gate

* ==========================================================================================
* Voltage to current
* ==========================================================================================
* The loop forces x to vg, so the current in rv is linear in the control voltage. The matched
* pair compares currents with grounded sources, since no tail fits below 0.20 V at 0.665 V.
Nvia   z     vg    vss   vss  nmos_slvt l=100n nfin=4  $ long against drain-voltage error, settles in 0.6 ns
Nvib   d     x     vss   vss  nmos_slvt l=100n nfin=4  $ matches the input device
Nvpd   d     d     vdd   vdd  pmos_slvt l=40n nfin=24  $ keeps the feedback device saturated
Nvpm   z     d     vdd   vdd  pmos_slvt l=40n nfin=24  $ matches the load diode
Nvdr   x     z     vdd   vdd  pmos_slvt l=200n nfin=48 $ long and strongly inverted, so the copy tracks
Rv     x     vss   {5k*rspread}
Nvmo   dn    z     vdd   vdd  pmos_slvt l=200n nfin=48 $ copies the resistor current
Nvnd   dn    dn    vss   vss  nmos_slvt l=40n nfin=8   $ tail mirror reference
* held off while en is low, the input device then drawing at most 40 uA through the pull-up
Nvoffz z     enp   vdd   vdd  pmos_lvt        nfin=8    $ holds z within 60 mV of vdd, off while running
Nvoffn dn    enb   vss   vss  nmos_lvt        nfin=1    $ off while running

* ==========================================================================================
* Ring
* ==========================================================================================
* stage 1, held high while en is low
Np1    n1    out   vdd   vdd  pmos_lvt  l=40n nfin=220  $ rise matched to the starved fall
Npen   n1    enp   vdd   vdd  pmos_lvt        nfin=2    $ holds n1 high, off while running
Nn1    n1    out   t1    vss  nmos_lvt  l=40n nfin=2000 $ gate area is the fixed load, tail sets current
Ns1    t1    dn    vss   vss  nmos_slvt l=40n nfin=110  $ starving share sets the band span
Nf1    t1    enp   vss   vss  nmos_lvt  l=40n nfin=110  $ always-on share keeps starving light
* stage 2
Np2    n2    n1    vdd   vdd  pmos_lvt  l=40n nfin=220  $ rise matched to the starved fall
Nn2    n2    n1    t2    vss  nmos_lvt  l=40n nfin=2000 $ gate area is the fixed load, tail sets current
Ns2    t2    dn    vss   vss  nmos_slvt l=40n nfin=110  $ starving share sets the band span
Nf2    t2    enp   vss   vss  nmos_lvt  l=40n nfin=110  $ always-on share keeps starving light
* stage 3
Np3    out   n2    vdd   vdd  pmos_lvt  l=40n nfin=220  $ rise matched to the starved fall
Nn3    out   n2    t3    vss  nmos_lvt  l=40n nfin=2000 $ gate area is the fixed load, tail sets current
Ns3    t3    dn    vss   vss  nmos_slvt l=40n nfin=110  $ starving share sets the band span
Nf3    t3    enp   vss   vss  nmos_lvt  l=40n nfin=110  $ always-on share keeps starving light

* ==========================================================================================
* Band decode
* ==========================================================================================
* Element k of the bank is connected while band < k. Its drive line sk is low then, so the
* element's gates see an inverted channel. The band bits are split into thermometer codes of
* band3..2 (tm) and band1..0 (tl).
Ntm1p1 tm1m  band3 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntm1p2 tm1   band2 tm1m  vdd  pmos_lvt        nfin=1    $ static decode
Ntm1n1 tm1   band3 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntm1n2 tm1   band2 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntm2p  tm2   band3 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntm2n  tm2   band3 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntm3p1 tm3   band3 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntm3p2 tm3   band2 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntm3n1 tm3   band3 tm3m  vss  nmos_lvt        nfin=1    $ static decode
Ntm3n2 tm3m  band2 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntl1p1 tl1m  band1 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntl1p2 tl1   band0 tl1m  vdd  pmos_lvt        nfin=1    $ static decode
Ntl1n1 tl1   band1 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntl1n2 tl1   band0 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntl2p  tl2   band1 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntl2n  tl2   band1 vss   vss  nmos_lvt        nfin=1    $ static decode
Ntl3p1 tl3   band1 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntl3p2 tl3   band0 vdd   vdd  pmos_lvt        nfin=1    $ static decode
Ntl3n1 tl3   band1 tl3m  vss  nmos_lvt        nfin=1    $ static decode
Ntl3n2 tl3m  band0 vss   vss  nmos_lvt        nfin=1    $ static decode
* element 1
Nd1p1  s1    tm1   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd1p2  s1    tl1   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd1n1  s1    tm1   s1m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd1n2  s1m   tl1   vss   vss  nmos_lvt        nfin=48   $ carries the element current
* element 2
Nd2p1  s2    tm1   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd2p2  s2    tl2   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd2n1  s2    tm1   s2m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd2n2  s2m   tl2   vss   vss  nmos_lvt        nfin=48   $ carries the element current
* element 3
Nd3p1  s3    tm1   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd3p2  s3    tl3   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd3n1  s3    tm1   s3m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd3n2  s3m   tl3   vss   vss  nmos_lvt        nfin=48   $ carries the element current
* element 4
Nd4p   s4    tm1   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd4n   s4    tm1   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 5
Nd5p1  s5p   tm2   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd5p2  s5p   tl1   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd5p3  s5    tm1   s5p   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd5n1  s5    tm2   s5m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd5n2  s5m   tl1   vss   vss  nmos_lvt        nfin=48   $ carries the element current
Nd5n3  s5    tm1   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 6
Nd6p1  s6p   tm2   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd6p2  s6p   tl2   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd6p3  s6    tm1   s6p   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd6n1  s6    tm2   s6m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd6n2  s6m   tl2   vss   vss  nmos_lvt        nfin=48   $ carries the element current
Nd6n3  s6    tm1   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 7
Nd7p1  s7p   tm2   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd7p2  s7p   tl3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd7p3  s7    tm1   s7p   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd7n1  s7    tm2   s7m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd7n2  s7m   tl3   vss   vss  nmos_lvt        nfin=48   $ carries the element current
Nd7n3  s7    tm1   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 8
Nd8p   s8    tm2   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd8n   s8    tm2   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 9
Nd9p1  s9p   tm3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd9p2  s9p   tl1   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd9p3  s9    tm2   s9p   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd9n1  s9    tm3   s9m   vss  nmos_lvt        nfin=48   $ carries the element current
Nd9n2  s9m   tl1   vss   vss  nmos_lvt        nfin=48   $ carries the element current
Nd9n3  s9    tm2   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 10
Nd10p1 s10p  tm3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd10p2 s10p  tl2   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd10p3 s10   tm2   s10p  vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd10n1 s10   tm3   s10m  vss  nmos_lvt        nfin=48   $ carries the element current
Nd10n2 s10m  tl2   vss   vss  nmos_lvt        nfin=48   $ carries the element current
Nd10n3 s10   tm2   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 11
Nd11p1 s11p  tm3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd11p2 s11p  tl3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd11p3 s11   tm2   s11p  vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd11n1 s11   tm3   s11m  vss  nmos_lvt        nfin=48   $ carries the element current
Nd11n2 s11m  tl3   vss   vss  nmos_lvt        nfin=48   $ carries the element current
Nd11n3 s11   tm2   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 12
Nd12p  s12   tm3   vdd   vdd  pmos_lvt        nfin=12   $ opens the element within 0.3 ns
Nd12n  s12   tm3   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 13
Nd13p1 s13m  tm3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd13p2 s13   tl1   s13m  vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd13n1 s13   tm3   vss   vss  nmos_lvt        nfin=24   $ carries the element current
Nd13n2 s13   tl1   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 14
Nd14p1 s14m  tm3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd14p2 s14   tl2   s14m  vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd14n1 s14   tm3   vss   vss  nmos_lvt        nfin=24   $ carries the element current
Nd14n2 s14   tl2   vss   vss  nmos_lvt        nfin=24   $ carries the element current
* element 15
Nd15p1 s15m  tm3   vdd   vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd15p2 s15   tl3   s15m  vdd  pmos_lvt        nfin=24   $ opens the element within 0.3 ns
Nd15n1 s15   tm3   vss   vss  nmos_lvt        nfin=24   $ carries the element current
Nd15n2 s15   tl3   vss   vss  nmos_lvt        nfin=24   $ carries the element current

* ==========================================================================================
* Band bank
* ==========================================================================================
* Gate capacitors, not ideal ones, so that the band ratios follow the transistor load and not
* the capacitor spread. Sizes give equal frequency ratios from band to band.
* element 1
Nb1_1  s1    n1    s1    vss  nmos_lvt  l=200n nfin=145  $ gate capacitor of the element
Nb2_1  s1    n2    s1    vss  nmos_lvt  l=200n nfin=145  $ gate capacitor of the element
Nb3_1  s1    out   s1    vss  nmos_lvt  l=200n nfin=145  $ gate capacitor of the element
* element 2
Nb1_2  s2    n1    s2    vss  nmos_lvt  l=200n nfin=136  $ gate capacitor of the element
Nb2_2  s2    n2    s2    vss  nmos_lvt  l=200n nfin=136  $ gate capacitor of the element
Nb3_2  s2    out   s2    vss  nmos_lvt  l=200n nfin=136  $ gate capacitor of the element
* element 3
Nb1_3  s3    n1    s3    vss  nmos_lvt  l=200n nfin=128  $ gate capacitor of the element
Nb2_3  s3    n2    s3    vss  nmos_lvt  l=200n nfin=128  $ gate capacitor of the element
Nb3_3  s3    out   s3    vss  nmos_lvt  l=200n nfin=128  $ gate capacitor of the element
* element 4
Nb1_4  s4    n1    s4    vss  nmos_lvt  l=200n nfin=121  $ gate capacitor of the element
Nb2_4  s4    n2    s4    vss  nmos_lvt  l=200n nfin=121  $ gate capacitor of the element
Nb3_4  s4    out   s4    vss  nmos_lvt  l=200n nfin=121  $ gate capacitor of the element
* element 5
Nb1_5  s5    n1    s5    vss  nmos_lvt  l=200n nfin=114  $ gate capacitor of the element
Nb2_5  s5    n2    s5    vss  nmos_lvt  l=200n nfin=114  $ gate capacitor of the element
Nb3_5  s5    out   s5    vss  nmos_lvt  l=200n nfin=114  $ gate capacitor of the element
* element 6
Nb1_6  s6    n1    s6    vss  nmos_lvt  l=200n nfin=107  $ gate capacitor of the element
Nb2_6  s6    n2    s6    vss  nmos_lvt  l=200n nfin=107  $ gate capacitor of the element
Nb3_6  s6    out   s6    vss  nmos_lvt  l=200n nfin=107  $ gate capacitor of the element
* element 7
Nb1_7  s7    n1    s7    vss  nmos_lvt  l=200n nfin=101  $ gate capacitor of the element
Nb2_7  s7    n2    s7    vss  nmos_lvt  l=200n nfin=101  $ gate capacitor of the element
Nb3_7  s7    out   s7    vss  nmos_lvt  l=200n nfin=101  $ gate capacitor of the element
* element 8
Nb1_8  s8    n1    s8    vss  nmos_lvt  l=200n nfin=95   $ gate capacitor of the element
Nb2_8  s8    n2    s8    vss  nmos_lvt  l=200n nfin=95   $ gate capacitor of the element
Nb3_8  s8    out   s8    vss  nmos_lvt  l=200n nfin=95   $ gate capacitor of the element
* element 9
Nb1_9  s9    n1    s9    vss  nmos_lvt  l=200n nfin=90   $ gate capacitor of the element
Nb2_9  s9    n2    s9    vss  nmos_lvt  l=200n nfin=90   $ gate capacitor of the element
Nb3_9  s9    out   s9    vss  nmos_lvt  l=200n nfin=90   $ gate capacitor of the element
* element 10
Nb1_10 s10   n1    s10   vss  nmos_lvt  l=200n nfin=85   $ gate capacitor of the element
Nb2_10 s10   n2    s10   vss  nmos_lvt  l=200n nfin=85   $ gate capacitor of the element
Nb3_10 s10   out   s10   vss  nmos_lvt  l=200n nfin=85   $ gate capacitor of the element
* element 11
Nb1_11 s11   n1    s11   vss  nmos_lvt  l=200n nfin=80   $ gate capacitor of the element
Nb2_11 s11   n2    s11   vss  nmos_lvt  l=200n nfin=80   $ gate capacitor of the element
Nb3_11 s11   out   s11   vss  nmos_lvt  l=200n nfin=80   $ gate capacitor of the element
* element 12
Nb1_12 s12   n1    s12   vss  nmos_lvt  l=200n nfin=75   $ gate capacitor of the element
Nb2_12 s12   n2    s12   vss  nmos_lvt  l=200n nfin=75   $ gate capacitor of the element
Nb3_12 s12   out   s12   vss  nmos_lvt  l=200n nfin=75   $ gate capacitor of the element
* element 13
Nb1_13 s13   n1    s13   vss  nmos_lvt  l=200n nfin=71   $ gate capacitor of the element
Nb2_13 s13   n2    s13   vss  nmos_lvt  l=200n nfin=71   $ gate capacitor of the element
Nb3_13 s13   out   s13   vss  nmos_lvt  l=200n nfin=71   $ gate capacitor of the element
* element 14
Nb1_14 s14   n1    s14   vss  nmos_lvt  l=200n nfin=67   $ gate capacitor of the element
Nb2_14 s14   n2    s14   vss  nmos_lvt  l=200n nfin=67   $ gate capacitor of the element
Nb3_14 s14   out   s14   vss  nmos_lvt  l=200n nfin=67   $ gate capacitor of the element
* element 15
Nb1_15 s15   n1    s15   vss  nmos_lvt  l=200n nfin=63   $ gate capacitor of the element
Nb2_15 s15   n2    s15   vss  nmos_lvt  l=200n nfin=63   $ gate capacitor of the element
Nb3_15 s15   out   s15   vss  nmos_lvt  l=200n nfin=63   $ gate capacitor of the element

* ==========================================================================================
* Wire loads
* ==========================================================================================
Cwcalb   calb  vss  {cwire}
Cwvg     vg    vss  {cwire}
Cwn1     n1    vss  {cwire}
Cwn2     n2    vss  {cwire}
Cwenb    enb   vss  {cwire}
Cwenp    enp   vss  {cwire}
Cwz      z     vss  {cwire}
Cwd      d     vss  {cwire}
Cwx      x     vss  {cwire}
Cwdn     dn    vss  {cwire}
Cwt1     t1    vss  {cwire}
Cwt2     t2    vss  {cwire}
Cwt3     t3    vss  {cwire}
Cwtm1m   tm1m  vss  {cwire}
Cwtm1    tm1   vss  {cwire}
Cwtm2    tm2   vss  {cwire}
Cwtm3    tm3   vss  {cwire}
Cwtm3m   tm3m  vss  {cwire}
Cwtl1m   tl1m  vss  {cwire}
Cwtl1    tl1   vss  {cwire}
Cwtl2    tl2   vss  {cwire}
Cwtl3    tl3   vss  {cwire}
Cwtl3m   tl3m  vss  {cwire}
Cws1     s1    vss  {cwire}
Cws1m    s1m   vss  {cwire}
Cws2     s2    vss  {cwire}
Cws2m    s2m   vss  {cwire}
Cws3     s3    vss  {cwire}
Cws3m    s3m   vss  {cwire}
Cws4     s4    vss  {cwire}
Cws5     s5    vss  {cwire}
Cws5m    s5m   vss  {cwire}
Cws5p    s5p   vss  {cwire}
Cws6     s6    vss  {cwire}
Cws6m    s6m   vss  {cwire}
Cws6p    s6p   vss  {cwire}
Cws7     s7    vss  {cwire}
Cws7m    s7m   vss  {cwire}
Cws7p    s7p   vss  {cwire}
Cws8     s8    vss  {cwire}
Cws9     s9    vss  {cwire}
Cws9m    s9m   vss  {cwire}
Cws9p    s9p   vss  {cwire}
Cws10    s10   vss  {cwire}
Cws10m   s10m  vss  {cwire}
Cws10p   s10p  vss  {cwire}
Cws11    s11   vss  {cwire}
Cws11m   s11m  vss  {cwire}
Cws11p   s11p  vss  {cwire}
Cws12    s12   vss  {cwire}
Cws13    s13   vss  {cwire}
Cws13m   s13m  vss  {cwire}
Cws14    s14   vss  {cwire}
Cws14m   s14m  vss  {cwire}
Cws15    s15   vss  {cwire}
Cws15m   s15m  vss  {cwire}

.ends vco
