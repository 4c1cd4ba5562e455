* ------------------------------------------------------------------------------------------
* inlock_preset.inc : ring frequency over the cycle before the release
* ------------------------------------------------------------------------------------------

* Takes vh, trel and tref after a transient with v(xpll.clk). Fifteen periods from 50 ps into
* the reference cycle before the release, or -1 when they do not fit before the release.
.control
let tpre = trel - tref + 50p
let tpa  = -1
let tpb  = -1
meas tran tpa when v(xpll.clk)=$&vh rise=1 td=$&tpre
meas tran tpb when v(xpll.clk)=$&vh rise=16 td=$&tpre
let fpreset = -1
if tpa > 0 and tpb > tpa and tpb < trel
  let fpreset = 15/(tpb - tpa)
end
echo "fpreset = $&fpreset"
.endc
