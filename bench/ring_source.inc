* ------------------------------------------------------------------------------------------------
* ring_source.inc : the ring's output as a clock source
* ------------------------------------------------------------------------------------------------
* Written by bench/ring_source.py (make ring-source) from the runs of bench/ring_edges.sp at
* every corner at -40, 25 and 125 C, commit d392163. Write it again after any change to the
* ring, buffer, prescaler or driver.

* A trapezoid with the ring's 20 to 80 % edges, its levels and its duty at vdd/2, taken at
* vctrl 0.35 V in the band nearest 5 GHz, drives out through the ring's output resistance,
* the mean of its pull-up and pull-down. Edges are kept as shares of the period, so that they
* scale with fclk as the band bank scales them. The corner is read from rspread as the corners
* set it (ff 0.8, tt 1.0, ss 1.2), and the temperature is the nearest of -40, 25 and 125 C.
* The values below, one a point, are rise and fall as shares of the period, duty and levels
* in percent of vdd, and the resistance in ohms.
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
.param cold_rise   = {rspread < 0.9 ? 0.1428 : (rspread > 1.1 ? 0.1394 : 0.1412)}
.param cold_fall   = {rspread < 0.9 ? 0.2505 : (rspread > 1.1 ? 0.2174 : 0.2374)}
.param cold_duty   = {rspread < 0.9 ? 0.5101 : (rspread > 1.1 ? 0.4979 : 0.5029)}
.param cold_top    = {rspread < 0.9 ? 0.9518 : (rspread > 1.1 ? 0.9492 : 0.9483)}
.param cold_bottom = {rspread < 0.9 ? -0.0735 : (rspread > 1.1 ? -0.0775 : -0.0739)}
.param cold_r      = {rspread < 0.9 ? 53.6 : (rspread > 1.1 ? 95.4 : 71.4)}
.param cold_tr     = {cold_rise*per*(cold_top - cold_bottom)/0.6}
.param cold_tf     = {cold_fall*per*(cold_top - cold_bottom)/0.6}
.param cold_share  = {(cold_top - 0.5)/(cold_top - cold_bottom)}
.param cold_pw     = {cold_duty*per - cold_share*(cold_tr + cold_tf)}
Vcold  cold  vss  PULSE({cold_bottom*vdd} {cold_top*vdd} 0 {cold_tr} {cold_tf} {cold_pw} {per})

* ================================================================================================
* 25 C
* ================================================================================================
.param room_rise   = {rspread < 0.9 ? 0.1493 : (rspread > 1.1 ? 0.1461 : 0.1497)}
.param room_fall   = {rspread < 0.9 ? 0.2562 : (rspread > 1.1 ? 0.2268 : 0.2441)}
.param room_duty   = {rspread < 0.9 ? 0.4983 : (rspread > 1.1 ? 0.4802 : 0.4903)}
.param room_top    = {rspread < 0.9 ? 0.9400 : (rspread > 1.1 ? 0.9389 : 0.9382)}
.param room_bottom = {rspread < 0.9 ? -0.0682 : (rspread > 1.1 ? -0.0760 : -0.0699)}
.param room_r      = {rspread < 0.9 ? 57.5 : (rspread > 1.1 ? 103.0 : 76.8)}
.param room_tr     = {room_rise*per*(room_top - room_bottom)/0.6}
.param room_tf     = {room_fall*per*(room_top - room_bottom)/0.6}
.param room_share  = {(room_top - 0.5)/(room_top - room_bottom)}
.param room_pw     = {room_duty*per - room_share*(room_tr + room_tf)}
Vroom  room  vss  PULSE({room_bottom*vdd} {room_top*vdd} 0 {room_tr} {room_tf} {room_pw} {per})

* ================================================================================================
* 125 C
* ================================================================================================
.param hot_rise   = {rspread < 0.9 ? 0.1579 : (rspread > 1.1 ? 0.1586 : 0.1603)}
.param hot_fall   = {rspread < 0.9 ? 0.2643 : (rspread > 1.1 ? 0.2438 : 0.2551)}
.param hot_duty   = {rspread < 0.9 ? 0.4840 : (rspread > 1.1 ? 0.4657 : 0.4752)}
.param hot_top    = {rspread < 0.9 ? 0.9233 : (rspread > 1.1 ? 0.9212 : 0.9210)}
.param hot_bottom = {rspread < 0.9 ? -0.0545 : (rspread > 1.1 ? -0.0604 : -0.0557)}
.param hot_r      = {rspread < 0.9 ? 61.3 : (rspread > 1.1 ? 108.4 : 81.4)}
.param hot_tr     = {hot_rise*per*(hot_top - hot_bottom)/0.6}
.param hot_tf     = {hot_fall*per*(hot_top - hot_bottom)/0.6}
.param hot_share  = {(hot_top - 0.5)/(hot_top - hot_bottom)}
.param hot_pw     = {hot_duty*per - hot_share*(hot_tr + hot_tf)}
Vhot   hot   vss  PULSE({hot_bottom*vdd} {hot_top*vdd} 0 {hot_tr} {hot_tf} {hot_pw} {per})

* ================================================================================================
* Output
* ================================================================================================
* The temperature picks a waveform and a resistance. temper is constant through a run, so
* neither choice switches during it.
Bpick   pick    vss  V = temper < -7.5 ? v(cold) : (temper < 75 ? v(room) : v(hot))
Bout    pick    out  I = v(pick, out)/(temper < -7.5 ? {cold_r} : (temper < 75 ? {room_r} : {hot_r}))
.ends ring_source
