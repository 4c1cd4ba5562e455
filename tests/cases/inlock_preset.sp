inlock preset : known answers for inlock_preset.inc
* ------------------------------------------------------------------------------------------
* inlock_preset.sp : known-answer cases for inlock_preset.inc
* ------------------------------------------------------------------------------------------

* Run from tests/cases with ngspice -b. The last line is "inlock_preset failures = N".
* The clock runs at 4.99 GHz up to 12 ns, at 2.495 GHz up to 24 ns and then stops, and each
* case moves the release into one of the three stretches.
.subckt pll out
Vfast   fast    0    PULSE(0 1 0 5p 5p {0.5/4.99e9 - 5p} {1/4.99e9})
Vslow   slow    0    PULSE(0 1 0 5p 5p {0.5/2.495e9 - 5p} {1/2.495e9})
Bclk    clk     0    V = time < 12n ? v(fast) : (time < 24n ? v(slow) : 0)
Rout    clk     out  1k
.ends pll
Xpll    out     pll
Rload   out     0    1meg

.control
tran 1p 36n 0 1p
let vh       = 0.5
let tref     = 1/300e6
let failures = 0

* ==========================================================================================
* Case 1, 4.99 GHz before a release at 10 ns
* ==========================================================================================
let trel = 10n
.endc
.include ../../bench/inlock_preset.inc
.control
if abs(fpreset/4.99e9 - 1) > 2e-5
  echo "case 1: fpreset $&fpreset, want 4.99e9"
  let failures = failures + 1
end

* ==========================================================================================
* Case 2, half the frequency, fifteen periods longer than the cycle
* ==========================================================================================
let trel = 22n
.endc
.include ../../bench/inlock_preset.inc
.control
if fpreset <> -1
  echo "case 2: fpreset $&fpreset, want -1"
  let failures = failures + 1
end

* ==========================================================================================
* Case 3, no clock before the release
* ==========================================================================================
let trel = 34n
.endc
.include ../../bench/inlock_preset.inc
.control
if fpreset <> -1
  echo "case 3: fpreset $&fpreset, want -1"
  let failures = failures + 1
end
echo "inlock_preset failures = $&failures"
.endc
.end
