* ------------------------------------------------------------------------------------------------
* char_ring.sp : ring frequency over a table of segments
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist, with the run's
* segments in ring_segments.inc and the kit's inverter in stdcells.sp in the run folder.

* The ring runs through a table of segments, each a band, the cal switch, a control voltage, a
* settling time, a counting window and a number of periods. The ring drives its buffer, and the
* buffer drives the running prescaler and the driver with its load, as in the loop. Every control
* leaves an INVx1 cell of the kit, as the logic's outputs do. vcal comes from a source at the bias
* block's measured mid tap through the tap's measured resistance, vctrl from a source through the
* filter's R. The count starts at the second rising edge of clk in the window, because ngspice
* can misplace a crossing that falls within a step of the window's start. With ring_edges = 1 it
* starts at the second crossing of the ring's own output instead, whose slower edges leave about
* a tenth of the timing error of clk at the same step, and a trig and targ measure keeps the
* seven digits of a measured time for the count's length.

* ================================================================================================
* Solver and supply
* ================================================================================================
* The maximum step is the whole-loop run's, 4 ps and 3 ps with the ff model file. trap's error
* slows this ring more as the step grows, by 0.14 % from 4 to 6 ps at tt, so a curve taken at
* another step misplaces the loop's lock voltage. rshunt gives the operating point a path at
* -40 C, where off devices leak too little, and gmin stepping in halves reached the operating
* point where the default steps failed. KLU took the operating point in a sixth of the sparse
* solver's iterations, cut its factor time by 45 % and moved the curve's counts by 2 ppm.
.options klu
.options method=trap rshunt=1e9
.options noopiter gminfactor=2
Vdd       vdd         0           {vdd}
.csparam vh={vdd/2}
.csparam tmax={fast_process > 0.5 ? 3e-12 : 4e-12}

* ================================================================================================
* Controls
* ================================================================================================
* Enables high and mc low. The buffer's and driver's enables rise and the prescaler's reset
* falls after 20 ps, so the operating point holds clk low and the prescaler reset, as the loop's
* start does. The operating point failed with either of them running, at some of the nine
* corner and temperature points, and with the ring held as well.
.include stdcells.sp
Vnen      nen         0           0
Vnstart   nstart      0           PWL(0 {vdd} 20p {vdd} 40p 0)
Vnrst     nrst        0           PWL(0 0 20p 0 40p {vdd})
Vnlow     nlow        0           {vdd}
Xcen      0 vdd nen     en          INVx1_ASAP7_75t_R
Xcbuf     0 vdd nstart  en_buf      INVx1_ASAP7_75t_R
Xcpresc   0 vdd nstart  en_presc    INVx1_ASAP7_75t_R
Xcdrv     0 vdd nstart  en_drv      INVx1_ASAP7_75t_R
Xcrst     0 vdd nrst    presc_rst   INVx1_ASAP7_75t_R
Xcmc      0 vdd nlow    mc          INVx1_ASAP7_75t_R
Cen       en          0           1f
Cbuf      en_buf      0           1f
Cpresc    en_presc    0           1f
Cdrv      en_drv      0           1f
Crst      presc_rst   0           1f
Cmc       mc          0           1f

* vcal, band, cal and vctrl sources, and the segment table
.include ring_segments.inc
Rvc       vc_s        vctrl       {1.9k*rspread}

* ================================================================================================
* Ring and its loads
* ================================================================================================
Xvco      vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco
Xbuf      ring clk en_buf vdd 0 buf
Xpresc    clk mc en_presc presc_rst div cnt vdd 0 presc
Xdrv      clk clk_out en_drv vdd 0 drv
Cring     ring        0           {cwire}
Cclk      clk         0           {cwire}
Cphy      clk_out     0           20f
Cdiv      div         0           1f
Ccnt      cnt         0           2f

.control
tran 1p $&tstop 0 $&tmax
if time[length(time)-1] lt tstop*0.9999
  echo short_run
end

* ------------------------------------------------------------------------------------------------
* Frequency and control voltage of each segment
* ------------------------------------------------------------------------------------------------
* The table's vectors are named seg_... because a vector of the transient, such as cal, hides one
* of the same name made before it.
let k = 0
while k < length(seg_band)
  let b = seg_band[k]
  let ts = seg_start[k]
  let te = seg_end[k]
  let p = seg_periods[k]
  let calk = seg_cal[k]
  if ring_edges = 1
    let last = 2 + 2*p
    let t2 = -1
    let dt = -1
    meas tran t2 when v(ring)=vh cross=$&last td=$&ts
    meas tran dt trig v(ring) val=vh cross=2 td=$&ts targ v(ring) val=vh cross=$&last td=$&ts
    if dt le 0 or t2 lt 0 or t2 gt te
      echo short_run band $&b
    end
    let fq = p/dt
  else
    let last = 2 + p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(clk)=vh rise=2 td=$&ts
    meas tran t2 when v(clk)=vh rise=$&last td=$&ts
    if t1 lt 0 or t2 gt te or t2 le t1
      echo short_run band $&b
    end
    let fq = p/(t2 - t1)
  end
  if calk = 1
    meas tran vg avg v(vcal) from=$&ts to=$&te
  else
    meas tran vg avg v(vctrl) from=$&ts to=$&te
  end
  echo "meas: $label $&b $&vg $&fq"
  let k = k + 1
end
echo deck_done
.endc
