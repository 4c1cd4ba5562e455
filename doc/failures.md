<!-- ---------------------------------------------------------------------------------------------
     failures.md : design failures met, with cause and fix
     --------------------------------------------------------------------------------------------- -->

# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are ngspice
transients on the schematic netlists unless an entry says otherwise.

## 1. Loop bring-up

The loop was first closed with behavioural stand-ins (`bench/standin/`) for the ring, the divider,
the detector and the pump, with the logic through d_cosim, and then the blocks were swapped for
their transistors. The stand-in loop and the swap of the detector, pump, bias and driver locked at
tt. The entries below are the swaps and bench changes that broke the loop.

**Stand-in ring straight into the prescaler.** With only the ring and divider as stand-ins, the
transient aborted with "timestep too small" at the prescaler's release. The stand-in drove the
prescaler's clock from an ideal source with no buffer. That swap was not pursued, and the
prescaler was swapped in together with the transistor ring and buffer, which run.

**Restart stepped the phase by 1.3 ring cycles.** The first transistor loop at tt left 82 ppm
after 150 cycles, with a phase error that fell to -205 ps one cycle after release and then decayed
with the filter's zero (R C1, about 230 ns). The modulator's reset left through a two-flop
synchroniser on div_clk, so mc stayed low for two div cycles and the first cycles divided by 16.
The modulator now leaves reset straight from presc_rst, which is safe because div_clk is stopped
until the prescaler is released.

**Detector enabled with the release.** In an early sequence the detector and pump came on with
the prescaler's release. The prescaler's first div edge comes about 1.3 ring cycles after release,
so the detector saw div before the next reference edge and pumped down for 3 ns, pulling vctrl
100 mV low. The detector and pump now come on one reference cycle before the release.

**Unloaded cnt stopped the loop transient.** With every block on transistors, the first loop
run aborted with "timestep too small" about 0.3 ns after the prescaler was enabled, and the
same happened with the ring as a stand-in. The cnt output drove only the logic's bridge, which
has no input capacitance, so its buffer switched in well under a picosecond and trap could not
follow at a 4 ps maximum step. The bench now loads cnt with 2 fF and div with 1 fF, the logic's
clock inputs and their routing (the next stage), and the run completes.

**First write lost after reset.** The loop bench's first register write, placed on the second
reference edge after reset, was dropped, because the register block leaves reset on the third
edge (two-flop reset synchroniser). The pump and detector then came on before the prescaler was
released. The writes now start on the third edge.

**Corner presets read from the wrong branch.** The loop bench first chose each corner's lock
voltage with `.param` lines inside `.if` blocks. ngspice applies every `.param` line whatever
its branch, so the last one won and ss started 25 mV below its lock voltage. The presets are
now one expression of the corner's R spread, and the `.if` blocks hold only the register-file
models, which ngspice does pick by branch.

**Fast corner aborted at ring start-up.** At ff/-40 C the loop aborted with "timestep too small"
1.3 ns after the ring was enabled, in the prescaler's divide-by-2, whose dynamic nodes switch in
under a picosecond behind the sharp ff clock. The fast corner runs at a 3 ps maximum step, which
still gives over 60 steps a ring cycle.

**Slow tail from the preset.** The first tt runs left 78 to 82 ppm after 150 cycles, with a tail
that decayed with R C1. The preset came from the ring bench's table (0.371 V), while the loop's
own ring ran about 760 ppm slow there. Open-loop runs of the loop deck with the pump off now give
the presets, and the loop settles to 55 ppm at tt and 51 ppm at ss in the same 150 cycles.

**Drive resistance on the logic outputs moved the ring.** A bench version that fed every logic
output through 2 kOhm, as a standard cell would drive it, settled to 296 ppm at tt and 496 ppm at
ss, with the lock voltage 16 to 21 mV below the preset and the first phase error near 50 degrees.
The ring's enable drives a wide device in its first stage, so through 2 kOhm the enable node
follows the ring's edges and changes its speed. The bench drives the logic outputs directly
again, and a buffer for the ring's enable stands in `signoff/pending`.

**Preset band off by 11 %.** The loop was first preset to band 8 at vctrl 0.35 V, the planned
centre of the bank. The ring bench showed band 8 at 4.47 GHz at tt, so the loop could not reach
5 GHz within the control window. The bench now presets, at each corner, the band and lock voltage
that the ring bench gives for 5 GHz.

## 2. Blocks

**Ring.** An ideal fixed load capacitor made the ring 2.8 times faster at ff/-40 C than at
ss/125 C. The fixed load is now the gate capacitance of the wide inverter nfets, which tracks the
drive and brings the spread to 2.1. An lvt starving device gave a flat curve at the bottom of the
window (local slope 0.18 of the chord), so it is slvt. The ring bench first read frequencies 3 %
high because a switched-off bank capacitor's floating plate settles over about 4 ns. The bench
waits 4 ns after each band change.

**Prescaler.** The published single-clock fo latches turned on before their dynamic input had
evaluated and put glitches on the shared output, which the divide-by-4 counted. BLO1 and BLO2 are
now clocked inverters, fed from nodes that hold through their phase and clocked by h and its
complement. They still share one output node and float it in their holding phase. Charge sharing
pushed three dynamic nodes the wrong way (the first output block, the first divide-by-4 stage,
which counted twice, and BLB, which gave 18 instead of 17). The clocked devices were moved to the
other end of their stacks, and BLB got one device that clears its series node while h is high.
The 17-cycle periods of the two state-machine loops alternated by 11 ps until both output blocks
were clocked from the same inverted h. At -40 C the operating point did not converge without
`rshunt`.

**Pump.** With a unity-gain follower on the idle branch, up and down currents matched only
through output resistance, which changes 11 to 14 % from 0.2 to 0.5 V. The replica amplifier now
compares the idle branch with vctrl and drives the up source's gate, so the up current equals the
down current at the idle node. The amplifier first stuck at a false operating point at vctrl
0.5 V (idle at 0.61 V), and its tail had 26 mV at vctrl 0.2 V. Both were fixed by resizing the
tail and pair. Trim bit 2 first stepped 10.6 % because the diode voltage rises as the diode
shrinks.

**Bias.** With the tap string switched at the top, 10 to 20 uA flowed in the disabled amplifiers.
The string is now switched at the bottom. The vpre amplifier was first 9 mV off at tt and 27 mV
at ss, because its pfet pair had no headroom at 0.22 V. It now works around the 0.42 V tap with an
nfet pair, and two resistors were centred over the corners (within 2 mV). The vpre buffer first
settled in 154 ns at ss, and a larger output pair with 150 fF compensation brings it to 93 ns.
Edges of en, csel and vsel made ngspice abort in some runs at a 50 ps step until every driven net got
1 fF.

**Driver.** Edges were 38 ps at ss until the output stage grew to 18/24 fins.

## 3. Logic

**Flop with both asynchronous set and clear.** Yosys's `read_slang` rejected the mc flop, which
took the mode's value through an asynchronous set and clear. It became an asynchronous load.
The reset test (`tests/reset_test.sh`) then found two unknown outputs, because an asynchronous
load copies its value only on the reset edge, so a mode that settled during reset never reached
mc. The mc flop now resets to zero and mc is that flop XORed with the mode's first value, which
cannot change while the prescaler is held.

**Icarus and array parameters.** Icarus 13 accepts neither unpacked nor packed array parameters,
so the trim thresholds are one flat vector.

**Outputs low under d_cosim in reset.** With reset held and no clock, the simulator check read
presc_rst low, because Verilator starts every flop at zero and d_cosim gives it no reset edge.
Outputs that reset high are now stored inverted, so every output flop resets to zero. That removed
the presc_rst edge that had reset the div domain in the model, and the logic bench caught mc out of
order (`mc_first_div_edge`: 011011011011 against 010110110110). Every div-domain flop now resets to
zero and takes its first values at the first div edge.

**Writes lost after reset.** Writes on the first two reference edges after reset were lost in the
reset synchroniser. The registers now reset straight from rst_n, stored XORed with their reset
values, so a write on the first edge is taken. That release is safe because each flop's input
equals its reset value while no write is in flight.

## 4. Model and its block decks

**Measure near a window start.** An ngspice `meas` crossing within one step of `td` was misplaced,
and one point of band 1 at ff/-40 C read 4.47 GHz instead of 4.82 GHz. Periods are now counted
from the second edge, and the parameter builder rejects a ring curve that does not rise.

**Bias operating points.** The seven-bit bias block failed its operating point at code 87 (tt) and
127 (tt at 125 C), and a DC sweep stalled. The model bench takes vpre from fresh operating points
at code 0 and each single bit, and checks the sum at codes 3 and 96.

**Pump current by operating point.** The replica's idle node collapses in a DC solution, which gave
up currents of 141 to 286 uA against 73 to 157 uA down on the first pump. The currents come from a
three-cycle pulse fit.

**One-cycle lock window with the first-order modulator.** With the real divider, the one-cycle
frequency error of a settled model wanders by 950 to 2,700 ppm, because the accumulator's pattern
near 2/3 drifts at rates near the loop bandwidth, and even 48-cycle averages stay near 100 to
135 ppm. The lock-time figures come from runs whose divider ends each cycle at the programmed
mean ratio, while the logic's mc is still checked against the programmed fraction. The wander with
the real divider is printed beside them.

**First pump and first ring in the model.** The first model runs gave 10.9 to 14.6 MHz, because
the first pump ran 74 to 178 uA. With the recentred pump and the first ring, the bandwidth was
4.74 to 5.82 MHz and cold lock 2.07 to 2.33 us at ss, because the first ring's local slope at the
lock point (2.55 GHz/V) was 21 % over its chord (2.11 GHz/V). The linear ring brought every model
row inside its limit.

## 5. Pump and bias

**Coupled pull-down in the vpre buffer.** A capacitively coupled pull-down kept charge and left
vpre 3 mV off for about 1 us after a step. The output stage is class A.

**Tap error at 125 C.** The buffer's gain left -2.6 mV at ss/125 C. Longer input devices, a
matched-density output device and centred Rf and Rx bring the worst error to 0.56 mV.

**Unit-current loop offset at 125 C.** Up to 24 mV, fixed with an nfet-input amplifier,
density-matched pfet loads, rvt mirrors and a resistor that matches the reference device's drain
to the pump diode.

**Series enable in the pump diode.** It lifted ibias by up to 0.2 V (-20 % unit current at
ss/-40 C) and was removed. With en low the unit current goes to ground.

**Trim steps read from one transient.** Stepping the codes in one transient read about 2 % of false
mismatch from the amplifier's settling. Each code starts from its own operating point.

**Short up source.** At 40 nm drain-induced barrier lowering left idle 12 mV above vctrl, 3.2 %
mismatch at ss. The up source and its diode are 80 nm.

**Trim bit 2 step.** 9.7 % with a 22/14 diode, 13.1 % with 29/18, 12.35 % with 24/15.

**Pump bench at ff.** One trim run at ff/-40 C stopped on "timestep too small" and ff/125 C failed
its operating point, so the pump has no bench figure at ff.

## 6. Loop benches

**A 12-cycle window cannot judge 100 ppm with spread on.** A settled loop reads 300 to 600 ppm
against the programmed ratio over 12 cycles, because the modulator's pattern drifts slowly from
exactly 2/3. `loopmeas` fits the slope of ring phase against programmed phase over the last 150
cycles of a 390-cycle run (section 9).

**Detector steps.** The transistor detector and the kit cells stopped ngspice above about 5 ps
steps while switching. A bench source adds step corners every 10 ps (6 ps at ff) from 250 ps
before to 800 ps after each reference edge (-200 to +450 ps once settled), with 50 ps elsewhere.

**Two d_cosim models in one run.** A second d_cosim instance, Verilator or Icarus, crashed ngspice.
The behavioural prescaler is built from XSPICE flops and gates.

**Rows of d_source at one time.** d_source dropped a write when two rows shared a time, so
back-to-back writes lost their clearing row.

**Behavioural prescaler glitches.** A ripple counter counted twice at cycles 50 and 192. The
counters are synchronous, the thresholds have separate rise and fall levels, and a latch counts
each div edge once.

**Fit deck operating point.** It failed at ss without `rshunt` and at tt with it, so the fit runs
start from zero.

## 7. Linear ring

**First linear ring too slow hot.** The voltage-to-current tails with the first bank reached only
5.39 GHz at ss/125 C, under the ring_high row. The bank became 15 thermometer-decoded gate-capacitor
elements sized for equal frequency ratios.

**Floating bank plates.** Switched-off capacitor plates drifted the ring by 200 to 600 ppm. Every
bank element now sits on a driven line.

**Slow control loop.** The voltage-to-current loop settled in 2.3 ns after a step. A pair four
times larger settles in 0.6 ns.

**Top band read low in the sweep.** Band 15 read 6.16 GHz instead of 7.0 GHz because the element
lines' pull-ups were too weak. They are 12 to 24 fins.

**Source switches on the input pair.** Switches added so that the control loop draws no current
while disabled made the operating point hang at tt/-40 C. They were removed, and an 8-fin pull-up
holds the loop off.

**Pre-bent current.** A pfet share meant to bend the current against the ring's own curve made the
slope worse at ss/125 C (1.28 down to 0.74 of the chord) and was dropped. The bend hot comes from
the ring's frequency against current, since the control path alone stays within 0.97 to 1.02.

**Solver stops.** ngspice stopped with "timestep too small" at ff/-40 C and once at tt/-40 C. The
ring bench steps at 3 ps or less, with 20 ps stimulus edges, 5 fF on the enable rails and 100 ps
edges on the enable dip.

## 8. In-lock run on the linear ring

**Not in lock at release.** CI's sign-off run of commit 62da420 gave one miscounted div cycle at ss
and one wrong-sign comparison at tt and at ss. The ring ran 2,100 ppm (tt), -4,100 ppm (ss) and
-1,100 ppm (ff) from 5 GHz over the ten cycles. Reruns of that commit showed the preset itself
within -271 to +223 ppm of the ratio before the release, and four other causes:

- The pump's up-source bias sits at the supply while the pump is off, and settles 8 ns (ff) to
  20 ns (ss) after the bias current appears, so the first comparisons got charge of the wrong
  sign (-0.63 fC at +36 degrees at tt, -1.44 fC at +12.7 degrees at ss). The bias and pump now
  start after reference edge 4 and the release comes after edge 11.
- The release puts the first div edge 13 to 42 degrees after the reference edge, and the loop
  pulls that in by running the ring fast. That was most of the 2,100 ppm at tt.
- Once, at ss, the first prescaler cycle after the release counted 14 ring cycles instead of 16,
  so the next div edge came 45 degrees early. It depends on the ring's phase at the release and
  was not seen again. No fix is in the prescaler.
- The fit read its 0.20 V point 3 ns after the ring started from zero, while the ring at ff/-40 C
  still ran 3 % slow, so the cubic's residual was 5,509 ppm. The first point is read after 8 ns
  (230 ppm).

The in-lock deck also needed `rshunt` at 1e9 instead of 1e10 for its operating point at ff with
the new preset, and it prints the ring's frequency over the cycle before the release
(`fpreset_ppm`, tests in `tests/cases/inlock_preset.sp`). A 5 ps step stopped with "timestep too
small" at tt, and a release after edge 9 left two wrong-sign comparisons at ss.

## 9. Settling run and bench cost

**Fast corner missed `lock`.** CI's run of commit 62da420 gave 163.8 ppm at ff. The run with new
step windows gives the same figure when cut to the old 270 cycles and 90-cycle window, so it was
not a step artefact. The first-order modulator's three-cycle mean jumps by a third of a ring cycle
as the triangle falls (div cycles 194, 277, 339, 392 and 436), and the jump at cycle 194 swung the
ring by about -700 ppm inside the old window. ff responds worst, with the filter's R at 0.8 times
and the fit's trim code 3. At tt and ss the old figures came from a settling tail and the same
transient partly cancelling. The run is 390 cycles and the error is taken over its last 150, which
span whole modulator periods.

**Fast corner stopped on a time step.** With the fit's first point read after 8 ns, the fast
corner's trim code became 5 (3 before), and the 390-cycle run stopped with "timestep too small,
cause unrecorded" 285 ps after a reference edge, 8 to 17 ps after div's fall, at cycle 229 in CI's
run of commit 8d89d25. A div fall softened from about 5 ps to 30 ps moved the stop to cycle 226 at
the same point of the cycle (CI's run of commit 4ec7fd3), wide windows all the way stopped at the
same points with either fall, and gear integration stopped at 52 ns. The tt and ss runs were
unaffected. With step corners 6 ps apart at ff, as on the first ring, and the sharp fall, the run
went through: 1.44 ppm, 261,429 steps, 2,628 CPU-seconds (`signoff sim signoff/kayspreadsynth.toml
loop --corner ff` in a copy of commit 4ec7fd3 with the fall's rate set back to the rise's and the
corners 6 ps apart at ff, which is the deck now committed).

**Larger steps through the detector.** Step corners 20 ps apart, no corners with a 50 ps step,
windows narrowed to -150/+450 ps, gear integration, `xtrtol=7`, a capacitor-based step limiter and
a softer div fall each stopped with "timestep too small" at a div edge. The corners are 10 ps apart
at tt and ss and 6 ps at ff, and the windows narrow to -200/+450 ps after 100 cycles. The run
still costs about 440 steps a cycle at tt and ss.

**Ring sweep settling.** The old band sweep read band 3 at 0.20 V 1.1 % slow, which widened the
printed band steps to 4.7 to 7.1 % at tt. A wait of 0.25 ns after a band change left bands up to
3.4 % off, 0.45 ns left 0.2 %. The sweep steps down through the bands with 0.7 ns after each
change, and the band steps read 5.5 to 6.2 % at tt.

**Enable ripple reading.** A 1.5 ps step left 9.8 ppm of numerical noise at ss/-40 C against
1.2 ppm at 1 ps, and `meas` keeps seven digits, which quantised the intervals. The enable run steps
at 1 ps and takes its intervals from trig/targ pairs.

**Prescaler bench step.** Without a 3.27 ps cap the runs at 2.5 and 3.5 GHz stopped with
"timestep too small" at ff/-40 C and tt/-40 C.

## 10. Bench cost, second pass

Runs are `signoff sim` at one corner on a machine loaded with four to eight other runs, so CPU
seconds are compared as time steps where loads differed.

**Longer in-lock step.** A 6 ps step in the in-lock run stopped on "timestep too small" at tt
15.05 ns, as the block enables left their cells. At ss it ran with 13,930 steps against 19,679 but
took the same CPU (626 s against 623 s), and the ring's preset frequency moved by 1,300 ppm. The
run keeps 4 ps (3 ps at ff).

**Later ring start in the in-lock run.** Starting the ring after edge 7 instead of edge 4 left the
steps (20,151) and CPU (724 s at tt) where they were, since a step costs the same with the ring
stopped. Reverted.

**Earlier in-lock release.** Writes from edge 1 and the release after edge 9 took 8 % fewer
steps, but at ss the first div cycle after the release counted 14 ring cycles instead of 16
(`count_errors = 1`, the ring then 4,429 ppm off after ten cycles). The prescaler's first cycle
after its release had come up short once before at ss. Reverted to the release after edge 11,
and the short first cycle stands in `signoff/pending` as `presc-first-cycle`.

**Settling run's step corners.** At ff, corners 10 ps apart and offset by 5 ps stopped with
"timestep too small" at 31.7 ns, before the release. Corners 8 ps apart ran through: 1.07 ppm with
204,873 steps against 261,429 at 6 ps. Between the windows the step now grows to 200 ps instead of
50 ps: tt 1.31 ppm and ss 25.6 ppm, 7.7 % fewer steps.

**Truncation control instead of step corners.** With `chgtol` at 0.1 fC, so that the truncation
error sees the detector's small nodes, and no corners, a 50 ps maximum step stopped on
"timestep too small" at the first div edge after the release. A 20 ps maximum ran through at tt
(1.27 ppm, 124,785 steps) but took the same CPU (1,579 s against 1,600 s), as each step took more
Newton iterations. KLU stopped the settling deck at 55.75 ns ("trouble with node div").

**Ring bench.** A fixed 4 ps step in the band sweep stopped at ff/-40 C (node en, 1.06 ns), a step
of a hundredth of band 0's period read the top bands up to 0.14 % slow, and the ripple run at 2 ps
with cubic interpolation read 4.7 ppm of ripple against 2.6 ppm at 1 ps. None was kept. The sign-off
bench now runs only the band ends and the sweep that its rows read, and the curve, pushing, power
and ripple runs moved to `bench/ring_detail.sp` (`make ring-detail`). The split deck gave the same
figures as the whole one at tt/-40 C, with 231 s of analysis time against 451 s in CI's run of
4ec7fd3.

**Prescaler bench step.** At 5 GHz and tt/-40 C a 9.85 ps cap stopped at 0.44 ns, and gear,
`minbreak=0.1p`, looser tolerances or `rshunt=1e8` did not help. With the default `chgtol` of
10 fC, about a hundred times the charge on a wire load, the truncation error is blind to the small
dynamic nodes. Below 5 GHz `chgtol` is 0.1 fC and the cap 20.3 steps a period, the release comes
after four cycles and the mc window's four cases run in two transients, about 17 % less CPU a
point with the row figures unchanged and every printed period within 0.0021 cycles.

**CPU count.** ngspice's "Total analysis time", which `.ci/cpu_table.py` sums for the ring and
prescaler decks, is elapsed time (35.9 s against 28.4 s of user time in one loaded run), so
`.ci/run` now also prints the user and system time of every process of the test. CPU time itself
rose with the load: CI's in-lock run at tt took 780 s for the same 20,219 steps that took 691 s in
CI's run of 4ec7fd3.

## 11. Bench cost, third pass

**Step corners restart the integration.** At every breakpoint ngspice cuts the next step to a
tenth of the smaller of the last step and the gap to the next breakpoint, and drops to first
order. Corners 10 ps apart therefore gave steps of 1, 2, 4 and 3 ps, 2.2 ps on average inside the
windows, about 320 of the 400 steps a cycle. `bench/step_guard.va`, compiled by OpenVAF, bounds
the step with `$bound_step` instead: 5 ps inside each window (4 ps at ff) and 200 ps outside,
with one breakpoint where each window opens. Over 40 cycles at tt the steps fell from 26,572 to
13,124 and the analysis time from 251 s to 133 s (`python3 bench/loop_run.py loop --corner tt
--cycles 40`, both decks run side by side). The 390-cycle runs (`signoff sim
signoff/kayspreadsynth.toml loop --corner C` at commit 800ba9e, other runs sharing the machine)
took 81,434, 81,397 and 97,198 steps against 158,339, 158,235 and 191,803 in CI's run of d3a352c,
and 988, 930 and 1,105 CPU-seconds against 1,757, 1,638 and 2,167. The frequency errors read
0.46, 25.8 and 1.63 ppm against 1.31, 25.6 and 1.04, and the final phase errors 2.19, 2.13 and
2.06 degrees against 2.09, 2.14 and 2.13. A 7 ps bound at tt took 10,019 steps over 40 cycles but
only 13 % less analysis time than 5 ps, as each step took more Newton iterations, and was not
kept.

**Free steps before the in-lock run's enables.** The in-lock run now steps at up to 50 ps from
1.5 ns, after the logic's reset, until 100 ps before its first write reaches the blocks, and at
4 ps (3 ps at ff) elsewhere. With free steps from time zero the fast corner stopped on
"timestep too small" at 0.17 ns. With the ring's start moved from edge 4 to edge 8 and free steps
up to it, tt stopped at 15.05 ns as the other enables left their cells, and ss ran but released
the prescaler with the ring 106 ppm off and 48 degrees of phase error against 16 ppm and 32
degrees. The kept version took 17,158, 16,615 and 22,905 steps at tt, ss and ff against 20,219,
19,679 and 27,075 in CI's run of d3a352c, with the same counts, signs, power and final phase
errors; the ring's preset frequency at ff read −100 ppm against −86 (`signoff sim
signoff/kayspreadsynth.toml inlock --corner C` at commit 6e8e81e).

**Shorter ring fit.** Reading the seven vctrl steps downwards from 0.50 V, 1.5 ns apart after a
3 ns start, in place of upwards, 2.2 ns apart after 8 ns, took 42 % fewer steps, but the point at
0.20 V read 1,330 ppm fast at tt (not settled 0.3 ns after its step), and the lock voltage moved by
0.57 mV, about 270 ppm of ring frequency. The fit keeps its order and timing.

**Ring sweep step by band.** A step bound of 50 points a period of each slot's band, from a
Verilog-A bound that followed a stepped source, in place of 50 points a period of the top band
throughout, took 15,111 and 14,391 steps at tt/−40 C and ss/125 C against 17,623 and 15,943 in
CI's run of d3a352c, as the truncation error already held most steps under the bound, and ff/−40 C
stopped on "timestep too small" at node en at 39.07 ns. The figures moved by at most 0.06 %.
Not kept.

**Model bench decks.** The bias, pump, precharge and prescaler decks now go straight to gmin
stepping, the bias deck reads vcal at the mid tap from its code-64 run, the precharge deck steps
at up to 200 ps, and the prescaler deck takes the release and the modulus in one transient that
pauses after the first div edge. At the nine points (`signoff sim signoff/kayspreadsynth.toml
model --corner C --at temp=T` at commit d3eec63) every printed figure equals CI's run of
d3a352c, and the four changed decks took 365 CPU-seconds against 436 when run side by side with
main's, about 9 s of the 110 to 145 s a point. Cuts to the ring and pump decks were dropped:
source stepping first in the ring decks moved band counts by up to 0.3 % and relock_us by 21 % at
ss/−40 C, a 0.6 ns pump settle moved the up current by up to 1.3 %, and a 2.5 ps pump step moved
it by 0.3 to 0.7 %. With `params.txt` perturbed and the model alone rerun, 0.001 % of random
error on the ring curves changed the worst case in 4 or 5 of 12 draws at tt/−40 C, ss/−40 C and
ss/25 C, 0.01 % on all curves moved cold_lock_us by 4.3 % at tt/−40 C, and +1 ps of prescaler
delay moved relock_us by 2.6 %. The lock times are worst cases over swept start conditions, so a
harmless deck edit can move them by 5 to 20 %.

**CI's CPU count after the step bound.** CI's run of commit 63e0ff1 on a clean clone used 208.5
CPU-minutes over every process of the test, against 256.9 for d3a352c, in 3,969 s of wall time,
with every figure of the ring, prescaler and model benches unchanged. Up to four design runs
shared the machine for most of it, and the in-lock runs there took 716, 689 and 948 CPU-seconds
at tt, ss and ff against 536, 505 and 658 in `signoff sim` runs of commit 6e8e81e with about four
other runs beside them, so the count is still over the 200 cap.

## 12. Retimed prescaler release

The prescaler took `rst` without the clock. A release sweep over one period of h at 5 GHz
(`make presc-release`, 48 phases and a bisection of each boundary, schematic) counted a first div
cycle of 14 instead of 16 (15 instead of 17 with mc high) at all six corner points, for releases
that reached the `rst` pin 10 to 39 ps after the clk rise that starts a rise of h. At ss/-40 C a
release at the window's lower edge counted 18 (19), and at tt/125 C and at ss a release at the
upper edge put the first two div edges 0.7 to 1.7 clk periods apart. Such a release reaches the
4/5 stage while it evaluates. `rst` now sets r and rb at once and clears them only on a rise of cnt, through a static
set-release flop, so the stage always leaves reset while h is low. The entries below are the
failures met on the way.

**Bench too short for the later first edge.** The prescaler bench's 5 GHz point lost its fifth
div edge, and with it both moduli and the power. At its release phase the first div edge came one
h period later (1.317 ns against 0.917 ns at tt/125 C), past the stop at 72 clk periods. The run
now stops at 75 periods.

**Odd sweep slots.** The first release sweep gave each release a slot of 29 clk periods, which
flipped the phase of h from one slot to the next, so the phases ran out of order and the first
div edge changed class at every slot. The slots are now an even 28 periods.

**Margin read before its start.** The margin from r's fall to the nearer rise of h is measured
from a rise of h searched after r's fall. Where r fell within a picosecond of a rise of h, ngspice
placed that rise just before the search start, so the margin read -1.1 ps at tt/-40 C and two
releases at ff/125 C were reported as not measured, although both counted right. The search now
starts one clk period before r's fall, and the margin is a distance.
