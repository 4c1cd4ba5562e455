* ------------------------------------------------------------------------------------------------
* char_ring.sp : ring frequency over a table of segments
* ------------------------------------------------------------------------------------------------
* bench/characterise.sh runs this deck after the corner's header and cell netlist, with the run's
* segments in ring_segments.inc in the run folder.

* The ring runs through a table of segments, each a band, the cal switch, a control voltage, a
* settling time, a counting window and a number of periods. The ring drives its buffer and a
* load of the prescaler's and driver's inputs. vcal comes from a source at the bias block's
* measured mid tap through the tap's measured resistance, vctrl from a source through the
* filter's R. The count starts at the second rising edge of clk in the window, because ngspice
* can misplace a crossing that falls within a step of the window's start. With ring_edges = 1 it
* starts at the second crossing of the ring's own output instead, whose slower edges leave about
* a tenth of the timing error of clk at the same step, and a trig and targ measure keeps the
* seven digits of a measured time for the count's length.

* ================================================================================================
* Solver and supply
* ================================================================================================
* The ring keeps the default operating-point path, whose gmin stepping fails over to source
* stepping. Another path to the same operating point starts the ring at another phase, which
* moved the one-period band counts by up to 0.3 % and relock_us by up to 21 %. For the same
* reason the segment sources keep their place between Ren and Rvc, and their values are written
* as the script prints them: another order of the elements or another spelling of the same
* value (0.7 as {vdd}) moved the counts by up to 0.4 %.
.options method=trap rshunt=1e10
Vdd       vdd         0           {vdd}
.csparam vh={vdd/2}

* ================================================================================================
* Controls
* ================================================================================================
* Every logic input is driven through 2 kohm and 2 fF, a standard cell's output.
Ven       en_s        0           {vdd}
Ren       en_s        en          2k
Cen       en          0           2f

* vcal, band, cal and vctrl sources, and the segment table
.include ring_segments.inc
Rvc       vc_s        vctrl       {1.9k*rspread}

* ================================================================================================
* Ring and its loads
* ================================================================================================
Xvco      vctrl vcal cal band3 band2 band1 band0 en ring vdd 0 vco
Xbuf      ring clk en vdd 0 buf
* prescaler and driver inputs
Cload     clk         0           3f

.control
tran 1p $&tstop 0 6p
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
