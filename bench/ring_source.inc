* ------------------------------------------------------------------------------------------------
* ring_source.inc : the ring's output as a clock source
* ------------------------------------------------------------------------------------------------
* Written by bench/ring_source.py (make ring-source) from the runs of bench/ring_edges.sp at
* every corner at -40, 25 and 125 C, commit 7047781. Write it again after any change to the
* ring, buffer, prescaler or driver.

* A trapezoid with the ring's 20 to 80 % edges, its levels and its duty at vdd/2, taken at
* vctrl 0.35 V in the band nearest 5 GHz, drives out through the ring's output resistance,
* the mean of its pull-up and pull-down. Edges are kept as shares of the period, so that they
* scale with fclk as the band bank scales them. The corner is told from the current of a
* sensing fin, which only the model file sets, and the temperature is the nearest of -40, 25
* and 125 C. The values below, one a point, are rise and fall as shares of the period, duty
* and levels in percent of vdd, and the resistance in ohms.
*
* point        f, GHz   rise    fall    duty    top     bottom  R
* tt   -40 C    5.112   0.1412  0.2374   50.29   94.83   -7.39   71.4
* tt    25 C    5.095   0.1497  0.2441   49.03   93.82   -6.99   76.8
* tt   125 C    5.007   0.1603  0.2551   47.52   92.10   -5.57   81.4
* ss   -40 C    4.901   0.1394  0.2174   49.79   94.92   -7.75   95.4
* ss    25 C    5.086   0.1461  0.2268   48.02   93.89   -7.60  103.0
* ss   125 C    5.003   0.1586  0.2438   46.57   92.12   -6.04  108.4
* ff   -40 C    4.994   0.1428  0.2505   51.01   95.18   -7.35   53.6
* ff    25 C    5.032   0.1493  0.2562   49.83   94.00   -6.82   57.5
* ff   125 C    4.981   0.1579  0.2643   48.40   92.33   -5.45   61.3

.subckt ring_source out vss fclk=5e9
.param per={1/fclk}

* ================================================================================================
* -40 C
* ================================================================================================
.param cold_tt_rise   = 0.1412
.param cold_tt_fall   = 0.2374
.param cold_tt_duty   = 0.5029
.param cold_tt_top    = 0.9483
.param cold_tt_bottom = -0.0739
.param cold_tt_r      = 71.4
.param cold_tt_tr     = {cold_tt_rise*per*(cold_tt_top - cold_tt_bottom)/0.6}
.param cold_tt_tf     = {cold_tt_fall*per*(cold_tt_top - cold_tt_bottom)/0.6}
.param cold_tt_share  = {(cold_tt_top - 0.5)/(cold_tt_top - cold_tt_bottom)}
.param cold_tt_pw     = {cold_tt_duty*per - cold_tt_share*(cold_tt_tr + cold_tt_tf)}
Vcold_tt  cold_tt  vss  PULSE({cold_tt_bottom*vdd} {cold_tt_top*vdd} 0 {cold_tt_tr} {cold_tt_tf} {cold_tt_pw} {per})
.param cold_ss_rise   = 0.1394
.param cold_ss_fall   = 0.2174
.param cold_ss_duty   = 0.4979
.param cold_ss_top    = 0.9492
.param cold_ss_bottom = -0.0775
.param cold_ss_r      = 95.4
.param cold_ss_tr     = {cold_ss_rise*per*(cold_ss_top - cold_ss_bottom)/0.6}
.param cold_ss_tf     = {cold_ss_fall*per*(cold_ss_top - cold_ss_bottom)/0.6}
.param cold_ss_share  = {(cold_ss_top - 0.5)/(cold_ss_top - cold_ss_bottom)}
.param cold_ss_pw     = {cold_ss_duty*per - cold_ss_share*(cold_ss_tr + cold_ss_tf)}
Vcold_ss  cold_ss  vss  PULSE({cold_ss_bottom*vdd} {cold_ss_top*vdd} 0 {cold_ss_tr} {cold_ss_tf} {cold_ss_pw} {per})
.param cold_ff_rise   = 0.1428
.param cold_ff_fall   = 0.2505
.param cold_ff_duty   = 0.5101
.param cold_ff_top    = 0.9518
.param cold_ff_bottom = -0.0735
.param cold_ff_r      = 53.6
.param cold_ff_tr     = {cold_ff_rise*per*(cold_ff_top - cold_ff_bottom)/0.6}
.param cold_ff_tf     = {cold_ff_fall*per*(cold_ff_top - cold_ff_bottom)/0.6}
.param cold_ff_share  = {(cold_ff_top - 0.5)/(cold_ff_top - cold_ff_bottom)}
.param cold_ff_pw     = {cold_ff_duty*per - cold_ff_share*(cold_ff_tr + cold_ff_tf)}
Vcold_ff  cold_ff  vss  PULSE({cold_ff_bottom*vdd} {cold_ff_top*vdd} 0 {cold_ff_tr} {cold_ff_tf} {cold_ff_pw} {per})

* ================================================================================================
* 25 C
* ================================================================================================
.param room_tt_rise   = 0.1497
.param room_tt_fall   = 0.2441
.param room_tt_duty   = 0.4903
.param room_tt_top    = 0.9382
.param room_tt_bottom = -0.0699
.param room_tt_r      = 76.8
.param room_tt_tr     = {room_tt_rise*per*(room_tt_top - room_tt_bottom)/0.6}
.param room_tt_tf     = {room_tt_fall*per*(room_tt_top - room_tt_bottom)/0.6}
.param room_tt_share  = {(room_tt_top - 0.5)/(room_tt_top - room_tt_bottom)}
.param room_tt_pw     = {room_tt_duty*per - room_tt_share*(room_tt_tr + room_tt_tf)}
Vroom_tt  room_tt  vss  PULSE({room_tt_bottom*vdd} {room_tt_top*vdd} 0 {room_tt_tr} {room_tt_tf} {room_tt_pw} {per})
.param room_ss_rise   = 0.1461
.param room_ss_fall   = 0.2268
.param room_ss_duty   = 0.4802
.param room_ss_top    = 0.9389
.param room_ss_bottom = -0.0760
.param room_ss_r      = 103.0
.param room_ss_tr     = {room_ss_rise*per*(room_ss_top - room_ss_bottom)/0.6}
.param room_ss_tf     = {room_ss_fall*per*(room_ss_top - room_ss_bottom)/0.6}
.param room_ss_share  = {(room_ss_top - 0.5)/(room_ss_top - room_ss_bottom)}
.param room_ss_pw     = {room_ss_duty*per - room_ss_share*(room_ss_tr + room_ss_tf)}
Vroom_ss  room_ss  vss  PULSE({room_ss_bottom*vdd} {room_ss_top*vdd} 0 {room_ss_tr} {room_ss_tf} {room_ss_pw} {per})
.param room_ff_rise   = 0.1493
.param room_ff_fall   = 0.2562
.param room_ff_duty   = 0.4983
.param room_ff_top    = 0.9400
.param room_ff_bottom = -0.0682
.param room_ff_r      = 57.5
.param room_ff_tr     = {room_ff_rise*per*(room_ff_top - room_ff_bottom)/0.6}
.param room_ff_tf     = {room_ff_fall*per*(room_ff_top - room_ff_bottom)/0.6}
.param room_ff_share  = {(room_ff_top - 0.5)/(room_ff_top - room_ff_bottom)}
.param room_ff_pw     = {room_ff_duty*per - room_ff_share*(room_ff_tr + room_ff_tf)}
Vroom_ff  room_ff  vss  PULSE({room_ff_bottom*vdd} {room_ff_top*vdd} 0 {room_ff_tr} {room_ff_tf} {room_ff_pw} {per})

* ================================================================================================
* 125 C
* ================================================================================================
.param hot_tt_rise   = 0.1603
.param hot_tt_fall   = 0.2551
.param hot_tt_duty   = 0.4752
.param hot_tt_top    = 0.9210
.param hot_tt_bottom = -0.0557
.param hot_tt_r      = 81.4
.param hot_tt_tr     = {hot_tt_rise*per*(hot_tt_top - hot_tt_bottom)/0.6}
.param hot_tt_tf     = {hot_tt_fall*per*(hot_tt_top - hot_tt_bottom)/0.6}
.param hot_tt_share  = {(hot_tt_top - 0.5)/(hot_tt_top - hot_tt_bottom)}
.param hot_tt_pw     = {hot_tt_duty*per - hot_tt_share*(hot_tt_tr + hot_tt_tf)}
Vhot_tt   hot_tt   vss  PULSE({hot_tt_bottom*vdd} {hot_tt_top*vdd} 0 {hot_tt_tr} {hot_tt_tf} {hot_tt_pw} {per})
.param hot_ss_rise   = 0.1586
.param hot_ss_fall   = 0.2438
.param hot_ss_duty   = 0.4657
.param hot_ss_top    = 0.9212
.param hot_ss_bottom = -0.0604
.param hot_ss_r      = 108.4
.param hot_ss_tr     = {hot_ss_rise*per*(hot_ss_top - hot_ss_bottom)/0.6}
.param hot_ss_tf     = {hot_ss_fall*per*(hot_ss_top - hot_ss_bottom)/0.6}
.param hot_ss_share  = {(hot_ss_top - 0.5)/(hot_ss_top - hot_ss_bottom)}
.param hot_ss_pw     = {hot_ss_duty*per - hot_ss_share*(hot_ss_tr + hot_ss_tf)}
Vhot_ss   hot_ss   vss  PULSE({hot_ss_bottom*vdd} {hot_ss_top*vdd} 0 {hot_ss_tr} {hot_ss_tf} {hot_ss_pw} {per})
.param hot_ff_rise   = 0.1579
.param hot_ff_fall   = 0.2643
.param hot_ff_duty   = 0.4840
.param hot_ff_top    = 0.9233
.param hot_ff_bottom = -0.0545
.param hot_ff_r      = 61.3
.param hot_ff_tr     = {hot_ff_rise*per*(hot_ff_top - hot_ff_bottom)/0.6}
.param hot_ff_tf     = {hot_ff_fall*per*(hot_ff_top - hot_ff_bottom)/0.6}
.param hot_ff_share  = {(hot_ff_top - 0.5)/(hot_ff_top - hot_ff_bottom)}
.param hot_ff_pw     = {hot_ff_duty*per - hot_ff_share*(hot_ff_tr + hot_ff_tf)}
Vhot_ff   hot_ff   vss  PULSE({hot_ff_bottom*vdd} {hot_ff_top*vdd} 0 {hot_ff_tr} {hot_ff_tf} {hot_ff_pw} {per})

* ================================================================================================
* Corner
* ================================================================================================
* The sensing fin reads ss below 38 uA and ff above 48 uA. The corner is not
* read from rspread, which a crossing of the passives moves.
Vsense  sense   vss     0.7
Nsense  sense   sense   vss     vss     nmos_lvt        nfin=1
Bcorner corner  vss     V = abs(i(Vsense)) < 3.8e-05 ? 2 : (abs(i(Vsense)) > 4.8e-05 ? 0 : 1)

* ================================================================================================
* Output
* ================================================================================================
* The temperature and corner pick a waveform and a resistance. Both are constant through a
* run, so neither choice switches during it.
Bpick   pick    vss     V = temper < -7.5 ? (v(corner) < 0.5 ? v(cold_ff) : (v(corner) > 1.5 ? v(cold_ss) : v(cold_tt))) :
+ (temper < 75 ? (v(corner) < 0.5 ? v(room_ff) : (v(corner) > 1.5 ? v(room_ss) : v(room_tt))) : (v(corner) < 0.5 ? v(hot_ff) : (v(corner) > 1.5 ? v(hot_ss) : v(hot_tt))))
Bout    pick    out     I = v(pick, out)/(temper < -7.5 ? (v(corner) < 0.5 ? {cold_ff_r} : (v(corner) > 1.5 ? {cold_ss_r} : {cold_tt_r})) :
+ (temper < 75 ? (v(corner) < 0.5 ? {room_ff_r} : (v(corner) > 1.5 ? {room_ss_r} : {room_tt_r})) : (v(corner) < 0.5 ? {hot_ff_r} : (v(corner) > 1.5 ? {hot_ss_r} : {hot_tt_r}))))
.ends ring_source
