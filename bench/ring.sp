ring : band ends of vco loaded by buf, presc and drv
* ------------------------------------------------------------------------------------------
* ring.sp : band ends, steps and overlap of the ring
* ------------------------------------------------------------------------------------------

* The curve, pushing, power and enable ripple run in bench/ring_detail.sp (make ring-detail).

.include $ROOT/bench/ring_dut.inc

.include $ROOT/bench/ring_sweep.inc

.include $ROOT/bench/ring_bands.inc

.control
* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
if bad = 0
  let fmin_ghz          = fmin/1e9
  let fmax_ghz          = fmax/1e9
  let overlap_min       = ovmin
  let coverage_ratio    = cover
  let band_step_min_pct = stmin
  let band_step_max_pct = stmax
  let band_near_5ghz    = bnear
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_min = $&overlap_min"
  echo "coverage_ratio = $&coverage_ratio"
  echo "band_step_min_pct = $&band_step_min_pct"
  echo "band_step_max_pct = $&band_step_max_pct"
  echo "band_near_5ghz = $&band_near_5ghz"
else
  echo "ring: $&bad measurements gave no frequency"
end

* Each reset clears the analysis time, so the log gives one line for each run.
rusage time
.endc

.end
