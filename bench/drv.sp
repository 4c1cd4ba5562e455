drv : driver edges, duty, swing and power behind the buffer
* ------------------------------------------------------------------------------------------------
* drv.sp : driver behind the buffer into the PHY clock input
* ------------------------------------------------------------------------------------------------
* rshunt gives the operating point a path at -40 C, where the off devices leak too little for it
.options method=trap klu rshunt=1e10
.csparam vddc={vdd}
.param fclk=5e9 per={1/fclk}
.csparam perc={per}

* ================================================================================================
* Ring source
* ================================================================================================
.include $ROOT/bench/ring_source.inc
Xring   ring    0       ring_source     fclk={fclk}
Cring   ring    0       {cwire}

* ================================================================================================
* Buffer, prescaler and driver as the loop wires them
* ================================================================================================
* supplies, the driver's own for its power
Vbuf    vddb    0       {vdd}
Vpre    vddp    0       {vdd}
Vdrv    vddd    0       {vdd}

* The prescaler is enabled one cycle in, after the operating point, which its dynamic nodes make
* hard to find, and released four cycles in. mc stays low, since it clocks only the 4/5 stage.
Ven     en      0       PWL(0 0 {per} 0 {per+20p} {vdd})
Vrst    rst     0       PWL(0 {vdd} {4*per} {vdd} {4*per+20p} 0)
Vmc     mc      0       0
Cen     en      0       {cwire}
Crst    rst     0       {cwire}
Cmc     mc      0       {cwire}

Xbuf    ring    clk     vddb    vddb    0       buf
Xpresc  clk     mc      en      rst     div     cnt     vddp    0       presc
Xdrv    clk     out     vddd    vddd    0       drv
Cclk    clk     0       {cwire}
Cdiv    div     0       3f
Ccnt    cnt     0       2f

* PHY clock input
Cphy    out     0       20f
Cout    out     0       {cwire}

.control
* ------------------------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------------------------
* Six cycles settle and sixteen are measured, one whole division of the prescaler. The step cap
* stays 0.3 steps off a whole fraction of the period, where the prescaler bench met a time step
* too small.
let vd = vddc
let per = perc
let ncyc = 16
let tfrom = 6*per
let tstop = 24*per
let tmax = per/(ceil(per/3.3p) + 0.3)
let bad = 0
tran 1p $&tstop 0 $&tmax
let tend = time[length(time)-1]
if tend < 0.999*tstop
  let bad = bad + 1
  echo "drv: the run stopped at $&tend s"
end

* ------------------------------------------------------------------------------------------------
* Driver output
* ------------------------------------------------------------------------------------------------
set edge_node = "v(out)"
set edge_supply = "vdrv"
.endc
.include $ROOT/bench/clock_edges.inc
.control
let out_rise   = edge_rise
let out_fall   = edge_fall
let out_dmin   = edge_duty_min
let out_dmax   = edge_duty_max
let out_top    = edge_top
let out_bottom = edge_bottom
let out_start  = edge_start
let out_end    = edge_end
let out_power  = edge_power

* ------------------------------------------------------------------------------------------------
* Buffer output
* ------------------------------------------------------------------------------------------------
set edge_node = "v(clk)"
set edge_supply = "vbuf"
.endc
.include $ROOT/bench/clock_edges.inc
.control
let buf_dmin = edge_duty_min
let buf_dmax = edge_duty_max
let buf_power = edge_power

* ------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------
* One error voids every figure.
let rise_ps             = -1
let fall_ps             = -1
let duty_min_pct        = -1
let duty_max_pct        = -1
let swing_pct           = -1
let power_mw            = -1
let buffer_duty_min_pct = -1
let buffer_duty_max_pct = -1
let buffer_power_mw     = -1
if bad = 0
  let rise_ps             = out_rise*1e12
  let fall_ps             = out_fall*1e12
  let duty_min_pct        = out_dmin
  let duty_max_pct        = out_dmax
  let swing_pct           = 100*(out_top - out_bottom)/vd
  let power_mw            = out_power*1e3
  let buffer_duty_min_pct = buf_dmin
  let buffer_duty_max_pct = buf_dmax
  let buffer_power_mw     = buf_power*1e3
  let top_pct             = 100*out_top/vd
  let bottom_pct          = 100*out_bottom/vd
  echo "drv: output from $&bottom_pct to $&top_pct % of vdd"
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "swing_pct = $&swing_pct"
echo "power_mw = $&power_mw"
echo "buffer_duty_min_pct = $&buffer_duty_min_pct"
echo "buffer_duty_max_pct = $&buffer_duty_max_pct"
echo "buffer_power_mw = $&buffer_power_mw"
rusage time
.endc
.end
