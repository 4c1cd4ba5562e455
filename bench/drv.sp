drv bench
* ------------------------------------------------------------------------------------------
* drv.sp : driver edges, duty and power at 5 GHz
* ------------------------------------------------------------------------------------------
.options method=trap
.param fclk=5g tclk={1/fclk}

* supplies, the driver's own for its power
Vsup    vdd     0       {vdd}
Vdrv    vddd    0       {vdd}
Ven     en      0       {vdd}

* clock source and two kit inverters standing in for the buffer
Vclk    src     0       PULSE(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
Rsrc    src     a       100
Nna1    b       a       0       0       nmos_lvt    nfin=2
Npa1    b       a       vdd     vdd     pmos_lvt    nfin=3
Nnb1    in      b       0       0       nmos_lvt    nfin=3
Npb1    in      b       vdd     vdd     pmos_lvt    nfin=4
Ca      a       0       {cwire}
Cb      b       0       {cwire}

* device under test into the PHY clock input
Xdrv    in      out     en      vddd    0       drv
Cphy    out     0       20f

.control
tran 0.25p 4n
let vd   = v(vdd)[0]
let tend = time[length(time)-1]
let v20  = 0.2*vd
let v50  = 0.5*vd
let v80  = 0.8*vd
let rise_ps  = -1
let fall_ps  = -1
let duty_pct = -1
let power_mw = -1

* measures preset, so that a failed one is seen
let tr  = 0
let tf  = 0
let tr1 = 0
let tf1 = 0
let tr2 = 0
let iav = 1
meas tran tr  trig v(out) val=$&v20 rise=12 targ v(out) val=$&v80 rise=12
meas tran tf  trig v(out) val=$&v80 fall=12 targ v(out) val=$&v20 fall=12
meas tran tr1 when v(out)=$&v50 rise=12
meas tran tf1 when v(out)=$&v50 fall=12
meas tran tr2 when v(out)=$&v50 rise=13
meas tran iav avg i(vdrv) from=2n to=4n
if tend > 3.99n
  if tr > 0
    let rise_ps = tr*1e12
  end
  if tf > 0
    let fall_ps = tf*1e12
  end
  if tr1 > 0
    if tf1 > 0
      if tr2 > tr1
        let per = tr2 - tr1
        let hi  = tf1 - tr1
        if hi < 0
          let hi = hi + per
        end
        let duty_pct = 100*hi/per
      end
    end
  end
  if iav < 0
    let power_mw = -iav*vd*1e3
  end
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
.end
