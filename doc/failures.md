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

## 12. Sequencer repairs

**Aim at the start ratio against the ring's bow.** With the precharge aimed at 16 + 2/3, where
every release starts, the model's cold lock at ss/125 C rose from 1.863 to 2.017 µs, over the
specification's 2 µs, and its relock from 0.757 to 0.900 µs (`signoff sim
signoff/kayspreadsynth.toml model --corner ss --at temp=125`, commit d4a8fb2, against the same
tree with the logic of fc6e633). The same logic with the centre's target (3325) gave 1.863 and
0.790 µs, so the aim accounts for the rise and the longer exit for 0.033 µs. `model_bench` on the
parameter files of `tests/cases/` moved cold lock from 1.677 to 1.783 µs at tt/25 C and from
1.699 to 1.710 µs at ff/−40 C. In band 12 at ss/125 C the ring's curve lies 10.1 mV above its
chord at 5.000 GHz, so the chord's tap starts the ring 0.45 % fast, where the centre's aim started
it 0.21 % fast and the bow cancelled part of the aim's error. The release also lets the first
comparisons pump up, since div follows the reference edge, so a fast start costs more than a slow
one of the same size (at tt the start error fell from −0.14 to +0.11 % and the lock time still
rose). The aim follows the plan. The miss stays open until the ring meets its 1.5 mV bow budget
or the sequence gains the cycles back.

**Relock from the low end of a band at ss.** With the ss/125 C ring 10 % fast in standby, the
refresh stepped band 12 to 11 and kept tap 35 (0.268 V), 11.5 mV above the lock voltage of
0.257 V, for the same bow. The exit held 100 ppm from cycle 267 of 300 with the divider ending
each cycle at the programmed mean ratio, and the real divider's mean error over cycles 204 to
300 read −122 ppm (`ring_1.10_in_standby`, `make logic`, commit d4a8fb2). The refresh stops at
the first band whose tap fits, as planned, and the case holds the row.

**Lock detect that passed a slipping loop.** The new case `ring_0.5pct_short`, run against the
lock detect of commit fc6e633, set lock and never cal_fail, because one clean 8-cycle gate a
window was enough. Two phase lanes now check every reference edge of each window, and lock needs
three clean windows in a row, so the case sets cal_fail 300 cycles after the release and never
lock.

**Enum choice in Icarus.** A conditional operator between two state values, which Verilator
accepted, failed in Icarus 13 with "This assignment requires an explicit cast". The start state
of a calibration and of a standby exit are now chosen in `always_comb` with `if`.

**Cost of the bottom's target.** The hold_bottom target from the exact product 15000 · step / 2^18
added 414 cells to `pll_ctrl` in Yosys. A slope of 117 in 2^-11 units stays within 0.1 quarter
count of it for every step and added 274 cells.

**Pump start on transistors with the sequencer's own enables.** The in-lock run had given the
pump a 23 ns head start through TEST_EN, which the product's sequence did not. With the pump now
turned on at the start of the precharge, the in-lock deck was run at ss/125 C with band, trim and
tap overrides and a CTRL write alone, so the sequencer's own start, precharge and release drove
every block (`LOOP_REGS=tests/cases/inlock_regs_sequencer.txt python3 bench/loop_run.py inlock
--corner ss --release-edge 40 --cycles 11 --show 6`, every block on transistors). On commit
0b818e5, with the 22-cycle precharge and the retimed prescaler release, the pump ran 23 cycles
(77 ns) before the release and the run took 41 k steps and 415 CPU-s. The first six comparisons
are given below.

| comparison | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| phase error, degrees (div late) | 58.7 | 43.7 | 49.5 | 33.5 | 39.3 | 44.3 |
| net pump charge, fC | 33.3 | 26.7 | 30.5 | 20.6 | 23.6 | 26.6 |
| sign | right | right | right | right | right | right |

All twelve comparisons past 3 degrees were corrected with the right sign, the eleven div cycles
counted right, and the ring read 0 ppm before the release. Two earlier runs of the same deck gave
the same signs: the 30-cycle precharge of commit 11d89ef (release after edge 48) gave 54.5, 39.7,
45.5, 29.8, 35.7 and 40.9 degrees with 30.8, 23.9, 27.6, 18.0, 21.1 and 24.2 fC, and the 20-cycle
start of commit a950e6d (release after edge 58) gave 27.7, 13.1, 19.5, 4.6, 11.6 and 17.8 degrees
with 15.1, 7.5, 11.0, 2.7, 6.4 and 9.8 fC. A first comparison of 55 to 59 degrees is wider than the
30 degrees the release was planned to give. It is set by the prescaler's latency at ss, now with
the wait for a fall of h, and by the ring's phase at the release, which the model sweeps.

## 13. Sequence margin

**Wake step against the pump's recovery.** The standby exit's step was cut from 31 cycles to a
wake step of 8, 10, 12, 14 and 16 cycles on the tree of commit 8a1acdd, and `model_bench
tests/cases/params_ss.txt` gave relock at ss/125 °C of 0.860, 0.853, 0.857, 0.856 and
0.859 µs, while tt/25 °C and ff/−40 °C fell by 3.3 ns a cycle. The worst relock at ss is the
ring scaled by 1.10 in standby. Its refresh steps to band 11 and keeps tap 35, 16 mV above the
lock voltage for the ring's bow, so the loop starts 0.88 % fast and the tail through C1 sets the
time. A shorter step also leaves the up current short at the first comparisons (0.977 of its
settled value at code 6 after 10 cycles, 0.946 after 8), which deepened the undershoot from −833
to −983 ppm with 8 cycles against 16. The step is 12 cycles, where the recovery table gives
0.992 at code 6, and the relock margin at ss stays with the ring's bow.

**mc check that assumed one div edge a reference cycle.** With the filter held at the mid tap
during the counts, the known ring's slow precharge path no longer left C1 about 22 mV short at
the release. The ring then started on frequency, its div edges fell within 0.13 ns of the
reference edges, and `mc_first_div_edge` saw two div edges in one reference cycle six times and
missed. The case read mc once a reference cycle. It now compares mc at each reference edge with
the value the modulator must hold after the div edges counted so far.

**Planted reset hidden by the mid tap.** Setting the tap to the mid code in every cycle of the
off state hid the reset test's planted missing reset of the kept tap, and `make logic` stopped
with "the reset test does not count the planted unknown". The tap is now set to the mid code
only on the enable and on a new search.

**Calibration counts told by pchg.** The logic bench told a calibration's low count from a
standby refresh by pchg, which is now high during both, so 15 cases missed their count of
calibrations. The bench now tells them apart by the standby bit that it wrote.

**Start bench's last window.** The first start bench closed its ring windows with a measure past
the last rise, and `signoff sim` voids a run on any measure that finds nothing. The windows now
stop two periods before the last rise, and the settling times come from the last crossing of a
1 mV band around the final value.

## 14. Model repairs: pump limits, recovery and relock with drift

The model now holds vctrl at the pump's measured output limits, ramps the pump's currents over
its measured recovery after en_cp rises, and takes `relock_us` as the worst of three relocks:
one with no drift, and two with the ring scaled by 0.90 and 1.10 in standby, each through the
next refresh. The limits and the recovery come from four new transistor decks in
`bench/model.sh`. The figures below are from the model with those parameters, or from the decks
themselves where stated.

**Pump limits from one stepped deck.** The first limit deck stepped vctrl through every level
in one transient, with three 0.8 ns cycles of settling before the three measured cycles of each
level. At ss/125 C and trim code 7 it read the up current at 0.35 V as 117 µA, against 64 µA in
the pump deck. The replica amplifier needs about 15 ns to settle after a step, and 20 settling
cycles gave 67 µA. A second form stepped from the supply straight to 0.15 V for the down side
and read the down currents 10 % low. Each side now runs its own deck from an operating point at
0.35 V, in 25 mV steps near its limit, where the up source is saturated and settles within two
cycles. The limits lie within 6 mV of those from 20 settling cycles a level. These were
ngspice runs of decks written by `limit_deck` before commit 9aa2706, with the ss/125 C header of
a model run of commit fc6e633. The two decks now take 9 to 11 CPU-seconds each.

**Recovery deck too short for the smallest current.** The first recovery deck ran 0.8 ns cycles
for 40 ns. At ss/125 C code 0 had not recovered by its end: its closing cycles read 23.6 µA up
against 28.5 µA down. The deck now runs pairs of 1.6 ns cycles, 20 pairs at code 0 and 10 at
code 7, and the parameter builder fails when a deck's last pair lies more than 3 % from its
settled currents. A 10 ps step bound stopped on "timestep too small" at tt/25 C, and 20 ps did
the same at ss/125 C, so the deck keeps 5 ps. The two decks take 34 CPU-seconds at ss/125 C.

**Recovery longer than the plan's 8 to 20 ns.** The up current first falls, to 0.02 to 0.31 of its
settled value, and then rises. With the deck's pulse train it stays within 5 % of the settled value
from the times below. The model takes the shares as a table, with no time constant, because of that
fall and rise. With the sequencer's pump order (en_cp at the start of the precharge, 100 ns before
the release) every point has recovered by the release. With the logic of commit fc6e633, which
enables the pump one cycle before the release, the table moved cold_lock_us at ss/125 C from 1.863
to 1.867 µs (commits 38fb072 and 5c83262).

| point | vctrl_min, V | vctrl_max, V | up within 5 %, code 0, ns | up within 5 %, code 7, ns | down within 5 %, code 0, ns |
|---|---|---|---|---|---|
| tt/−40 C | 0.039 | 0.671 | 22.4 | 12.8 | 16.0 |
| tt/25 C | 0.045 | 0.666 | 28.8 | 12.8 | 19.2 |
| tt/125 C | 0.056 | 0.661 | 28.8 | 16.0 | 12.8 |
| ss/−40 C | 0.041 | 0.638 | 35.2 | 16.0 | 22.4 |
| ss/25 C | 0.047 | 0.634 | 41.6 | 19.2 | 25.6 |
| ss/125 C | 0.058 | 0.627 | 44.8 | 22.4 | 22.4 |
| ff/−40 C | 0.040 | 0.703 | 16.0 | 6.4 | 9.6 |
| ff/25 C | 0.045 | 0.699 | 19.2 | 9.6 | 12.8 |
| ff/125 C | 0.056 | 0.694 | 19.2 | 9.6 | 12.8 |

The table comes from the `params.txt` of `signoff sim signoff/kayspreadsynth.toml model --corner C
--at temp=T --out DIR` at commit cfd8d6b (ss/125 C at 5200071, whose model and decks are the
same), on transistors. Times are segment starts, 3.2 ns apart.

**Relock with drift before the refresh steps the band.** With the logic of commit fc6e633,
relock_us at ss/125 C went from 0.757 to 3.673 µs with the ring at 0.90 in standby, and to 2.867 µs
at 1.10. The exit kept a band and tap that no longer held the lock point, so the loop ran to the
300-cycle restart and a new search. This is `signoff sim signoff/kayspreadsynth.toml model
--corner ss --at temp=125` at commit e6e1640. With the sequencer's band-stepping refresh and
12-cycle wake step merged (commit b4f0da8), relock_us, the worst of the three relocks, reads 0.531
to 0.857 µs at the nine points, and the relocks with drift 0.469 to 0.857 µs in the worst cases
printed. The three relocks and the longer standby raise the model's own CPU time from about 1.05 to
4.1 to 4.7 s a point. The whole model bench now takes 86 to 97 CPU-seconds a point in its decks and
model, against about 36 before the new decks.

## 15. Model repairs: precharge from both filter nodes, wander and the R5 runs

The precharge deck now reads C1's own node as well as vctrl, and the model's two precharge
conductances, onto C1 and onto vctrl, come from the filter's slow mode. The model bench prints
`wander_ppm`, the real divider's worst one-cycle frequency error over a settled triangle, and
`make model-r5 CORNER=c` runs mode switches and a −40 to 125 C ramp on the model.

**Precharge residual read against a moving tap.** A first two-node deck started both nodes at
0 V and read their residuals against the tap's settled value. At ss/125 C, C1's residual fell
by e^0.48 to e^0.81 per 10 ns between 20 and 60 ns rather than at one rate, and vctrl's share of
it fell from 0.40 to 0.12. The tap itself, the bias block's output, sagged to 21 mV below its
settled value at 20 ns, overshot by 5 mV at 50 ns and settled near 100 ns, and the idle pump's
leakage left vctrl 0.28 mV above the tap at 200 ns. A second form started both nodes 0.1 V below
the tap, as the sequencer leaves them, and read them at 20, 30 and 40 ns. At tt/25 C the
residuals crossed zero before 40 ns on the tap's overshoot, and the parameter builder stopped
with "fewer than two precharge residuals above the floor". The model's tap is an ideal source, so
the deck now fits the switches on a second filter hung on a source set to the tap's operating
point, every 5 ns from 5 to 40 ns, with each node's offset at 200 ns removed. There vctrl's share
settles within 1.5 % from 25 ns on, and C1's residual falls at one rate. The first filter, on the
bias block, gives each node's distance from the settled tap at the end of the 30-cycle
precharge. These were ngspice runs of `pchg_deck` with the headers of model runs of commit
b0b4d06.

The table gives the fit at each corner's own temperature, from `bench/model_cases.sh` at commit
b0b4d06, on transistors. The single time constant is the earlier fit on vctrl alone.

| point | single τ, ns | slow τ, ns | vctrl share | r_pchg1, Ω | r_pchg2, Ω | C1 after 100 ns, mV | vctrl after 100 ns, mV |
|---|---|---|---|---|---|---|---|
| tt/25 C | 5.94 | 8.09 | 0.270 | 69.1 | 461.6 | +0.001 | +0.009 |
| ss/125 C | 12.53 | 14.20 | 0.313 | 101.3 | 679.0 | +0.139 | +0.296 |
| ff/−40 C | 4.17 | 4.39 | 0.238 | 46.9 | 314.5 | 0.000 | 0.000 |

The last two columns start 0.1 V below the tap. From 0 V, the same deck gives C1 +0.51 mV at
ss/125 C, −0.001 mV at tt/25 C and 0.000 mV at ff/−40 C after 100 ns. The 3 to 4 mV shortfall on
C1 that a 21 ns time constant would leave was not seen, and the residuals lie within the ±0.5 LSB
(±1.2 mV) tap error over which the model bench already runs. With the new fit, cold_lock_us at
ss/125 C stays 1.867 µs and relock_us moves from 0.857 to 0.870 µs (`signoff sim
signoff/kayspreadsynth.toml model --corner ss --at temp=125` at commits 25bab11 and b0b4d06).

**Mode switches that varied nothing.** The first R5 switches varied the count gate's phase, which
acts only when the ring starts, so the four cases of each point gave one answer. The write now
comes 0 to 3 quarter triangles after the cold run, which spread the time from the write to
100 ppm by up to 0.05 µs.

**Ramp between points with different release counts.** The ramp blends every parameter linearly
between the −40 and 125 C points, and the first blend stopped at tt because the prescaler's
release count, a whole number of ring edges, differed between them. That count now comes from the
nearer end of the ramp.

**Temperature drift after lock leaves the bandwidth row.** Once locked, the logic keeps its band
through any drift that the pump can follow, and it searches again only on a mode change or a
lost lock. Over a 1 ms ramp the lock held at every corner with no search, and the worst one-cycle
error stayed within 27 to 40 ppm, but vctrl ended well outside the 0.22 to 0.48 V window that
the search aims at. Linearised at the end of each ramp, the loop reads as in the table, which
comes from the model at commit 1c71ac3 (`make model-r5 CORNER=c`, with the −40 and 125 C points
characterised on transistors in the same run). A lock at 125 C at ff that cools to −40 C gives
5.144 MHz, past the specification's 5.0 MHz. A window check on vctrl while locked, with a band
step, would need a change of the logic.

| corner | ramp | vctrl at the end, V | pump limit nearby, V | bandwidth, MHz | margin, deg |
|---|---|---|---|---|---|
| tt | −40 to 125 C | 0.591 | 0.661 | 3.609 | 63.07 |
| tt | 125 to −40 C | 0.063 | 0.039 | 4.649 | 63.53 |
| ss | −40 to 125 C | 0.582 | 0.627 | 3.185 | 64.09 |
| ss | 125 to −40 C | 0.074 | 0.041 | 4.585 | 62.88 |
| ff | −40 to 125 C | 0.637 | 0.693 | 4.096 | 59.86 |
| ff | 125 to −40 C | 0.070 | 0.040 | 5.144 | 61.76 |

## 16. Retimed prescaler release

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

## 17. Model of the retimed prescaler release

The loop model now releases its prescaler as the retimed block does. The release waits for the
next fall of h, which comes at every second ring edge counted from the start of the divide-by-2,
and the first div edge follows a fixed count of ring edges after that fall. The model bench
sweeps the start phase over a whole h period (two ring cycles) in steps of 1/16 cycle, since the
model's ring phase at a release is not the circuit's to within a cycle. The entries below are
the failures met on the way.

**Release count taken at one phase.** The prescaler deck of `bench/model.sh` released at one time
and counted ring edges from the first clk rise after it. With the release retimed to a fall of h,
that count included the wait for the fall in some runs and not in others. For a release at 1.0
ns, the releasing fall of h came from the clk rise at 1.017 to 1.019 ns at −40 and 25 °C and from
the one a ring cycle later, at 1.217 to 1.220 ns, at 125 °C (prescaler deck of the model bench,
commit 5649a57, transistors). The model's sweep of 16 start phases over one ring cycle covered
only half of an h period, so neither case was bounded. The deck now finds r's fall and counts
from the clk rise that gives the fall of h before it. That count (`presc_first`) is 2 at all nine
points, with latencies of 69 to 125 ps (model bench, commit 5649a57, transistors). A known-answer
test of the wait is in `tests/model_test.cpp`.

**Relock margin at ss and 125 °C.** With the wait for h modelled, the worst relock at ss/125 °C
rose to 0.923 µs and the worst cold lock to 1.930 µs (model, commit 5649a57), against the
1 and 2 µs limits. The wait adds up to one h period (about 400 ps) to the phase error at the
first comparison. The final precharge was shortened from 30 to 22 cycles, which still leaves
C1 within half a tap LSB of its tap at ss/125 °C (0.66 mV on C1 and 0.94 mV on vctrl from the
bias block, precharge deck of commit 0cead96, transistors), and the worst cold lock there fell
to 1.900 µs (model, commit 0cead96). The precharge is not on the relock path, whose 12-cycle
wake step is what the pump's up source needs to recover. The worst relock there read 0.933 µs at
commit 0cead96, since the sweep samples other release phases once the cold lock ends earlier,
and it remains the closest row to its limit.

## 18. Clean-clone checks of the repairs

**Fast corner's operating point in the settling run.** CI's run of commit ee38d42 on a clean
clone stopped the settling run at ff before its first step: dynamic and true gmin stepping,
source stepping and the transient operating point all failed at −40 °C. The ring fit, now loaded
by the retimed prescaler, had moved the preset voltage by 3.5 µV and the fitted curve's higher
terms slightly. The same deck with the logic or the prescaler netlist of commit 469aa20 still
failed, and the whole run of commit 469aa20 converged, so the operating point itself was on an
edge. The in-lock deck had met the same failure at ff and carries a 1 GΩ rshunt, and the settling
deck now does too. It leaks 0.35 nA from a 0.35 V filter, against pump currents of tens of µA.
`signoff sim signoff/kayspreadsynth.toml loop --corner ff` at the fix gave 1.12 ppm and 2.06° at
the end in 97,219 steps (transistor detector, pump, filter and bias, 305 CPU-s).

**Reversed-trim fault that stopped the characterisation.** In the same CI run the planted fault
`trim_reversed` was not caught. Its model bench failed to build the block parameters at three of
nine points, because the recovery deck of trim code 7 ran 10 pulse pairs and, with the decode
reversed, code 7 is the smallest current, whose up source had not recovered by the last pair.
The bandwidth row then had no value at those points, which is not a miss. Both codes now run 20
pairs, so a top code that recovers as slowly as the bottom one is measured. The patched copy then
gave 2.24 MHz at ss/−40 °C (`signoff sim ... model --corner ss --at temp=-40`, commit 784329d
with the patch), outside 3.0 to 5.0 MHz.

## 19. Pump sign bench

**Figures printed twice.** The first run of `bench/pump_run.py` stopped with `c2_release printed
2 times`. A `meas` prints its own `name = value` line, and the deck then echoed the same name.
The measures now go into vectors named `m_...`, and only the echo carries the figure's name.

**Charge read to six digits.** `echo` prints six significant digits, so a filter node near
0.22 V was read to 1 µV, which is 0.14 fC on C1 at ss against about 1 fC from a 20 ps lead. The
smallest comparison at ss/−40 °C read 0.367 fC in steps of that size (commit 1af65dc,
transistors). The rise of each node over its window is now taken in ngspice and printed in µV,
and the same comparison reads 0.456 fC (`signoff sim ... pump --corner ss --at temp=-40` with the
bench added to a scratch copy of the configuration, commit d6b73fc, transistors).

## 20. One characterisation script

The block decks that `bench/model.sh` wrote by `echo` are now plain decks in `bench/`
(`char_*.sp`), which `bench/characterise.sh` runs at a corner for the model, loop and in-lock
benches. The aim was a `measured.txt` unchanged from the old script's. The entries below are
the failures met on the way. With them repaired, the model bench printed the same figures as
before at tt/25 °C and ss/125 °C, and `params.txt` differs only in its first comment line
(`signoff sim signoff/kayspreadsynth.toml model --corner tt --at temp=25` and `--corner ss --at
temp=125`, commits 04c0de8 and b38473d, model from transistor decks).

**Same value, other spelling.** A first copy of the ring search deck with the logic levels
written as `{vdd}` instead of the script's `0.7` moved the one-period band counts by up to 0.4 %
at tt/25 °C, and a copy with the same lines in another order moved them by up to 0.1 %. ngspice
reads a value that numparam substitutes (`7.000000000000000e-01`) one unit in the last place away
from `0.7`, and the ring, started from its operating point, takes another phase from either
change. The ring decks therefore read their sources from `ring_segments.inc`, which the script
writes in its old form into the run folder, at the old place between `Ren` and `Rvc`. The other
decks write their levels as `{vdd}`. That gave the same figures to the sixth digit in every deck
but one: the precharge deck's residual at 40 ns reads −0.000196517 V instead of −0.000196516 V
(tt/25 °C), which leaves `params.txt` unchanged.

**Table vector hidden by a node.** The ring deck's first table named its cal column `cal`. After
the transient, `cal[k]` read the node voltage of the transient's vector `cal`, so every search
band averaged vctrl instead of vcal (0.350087 V, the source, against 0.350062 V) while the
frequencies stayed the same. The table's vectors are now named `seg_...`.

**Labels in ngspice's number format.** The limit and recovery decks now loop over their cycles
in the control section, so their labels print as ngspice prints numbers (`0.575` for `0.5750`,
`1.6E-09` for `1.6e-09`). Every field of `measured.txt` is the same number as before.

**In-lock preset further from lock.** The loop benches now fit their cubic to the model's curve
deck rather than to a run of their own. The two differ in the ring's surroundings: in the curve
deck the buffer drives 3 fF in place of the prescaler and driver, the controls come from sources
through 2 kohm rather than the kit's inverters, vcal comes from the measured mid tap and vctrl
through the filter's R. Which of these moves the ring was not separated. The lock voltage moved
from 0.31122 to 0.31406 V at tt and from 0.35059 to 0.35345 V at ss, and the in-lock run's ring
now starts +1,224 ppm from the lock frequency before the release at tt, against −140 ppm with the
old fit (`signoff sim signoff/kayspreadsynth.toml inlock --corner tt`, commits 04c0de8 and
34646de, transistors). Both in-lock rows still met with no error. The settling run's behavioural
ring is the fitted curve itself, so its start offset stays at −11.03 mV at tt and −10.38 mV at ss
(`loop` bench, same commits, transistor detector, pump, filter and bias).

## 21. Pump pulse mismatch

**Pulse charges 6 to 17 % apart.** The pump bench's pulse run gives each trim code two reference
cycles with ref and div together after its trim change, then two 300 ps up pulses and two 300 ps
down pulses one reference period apart, at vctrl 0.35 V, and reads each pulse's charge from C1 and
C2. With the pump of commit 04c0de8, up exceeded down at every code and point, by 5.6 to 9.6 % at
tt, 4.5 to 17.3 % at ss and 6.2 to 12.4 % at ff, and successive pulses of one kind still differed by
up to 8.9 % (`signoff sim signoff/kayspreadsynth.toml pump --corner C --at temp=T`, commit cfcf063,
transistors). The DC currents of the same pump differ by only 0.32 to 0.43 % at tt/−40 °C and 0.36
to 0.86 % at tt/125 °C at vctrl 0.35 V (`signoff sim bench/blocks.toml pump --corner tt`, pump of
commit 04c0de8, transistors). The model bench's pump deck, whose fit takes each pulse's width, read
up over down by 3.7 to 8.1 % at tt/25 °C and 9.6 to 18.6 % at ff/−40 °C (`signoff sim ... model`,
commit cfcf063, transistors).

**Cause.** The replica amplifier set the up source from idle, and a pulse moves idle. During an up
pulse the up source leaves idle while the down sink keeps drawing from it, so idle falls by I·t/C,
about 15 mV at code 7 at tt (80 µA for 350 ps on 2 pF). The amplifier loop's time constant is about
1.5 ns, so it answers within the pulse. In a copy of the pulse deck with a 0 V meter in the up
source's drain (tt/25 °C, code 7, pump of commit 04c0de8, transistors, not kept), vbp fell by 7 mV
and the up current rose from 82 to 96 µA by the end of an up pulse. A down pulse lifts idle and
lowers the up current, but the up source then feeds idle, not vctrl. Over a train of up pulses the
loop also keeps idle's charge in balance, so the up current settles near I_dn·T/(T − W), 12 % high
for W = 360 ps. The largest errors came at ff/−40 °C, where the loop is fastest. At ss/−40 °C code 0
read 17.3 % because the pump had not settled 27 ns after its operating point, which a slow idle loop
also explains. The deck is not the main cause, since the pulse run, which gives each code 6.7 ns
after its trim change, reads as large a mismatch as the model's deck. At ff/−40 °C and code 7 the
pulse run read +12.4 %, the deck's raw pulse charges +13.5 % and its fit of the currents +18.6 %.

**Fix.** The amplifier now holds a replica branch at vctrl instead of idle. The replica is a full
copy of the up source and the down sink, each through a switch held on, so no pulse reaches it and
vbp no longer follows idle through a pulse. A unity-gain follower of about 50 µA holds idle at vctrl
and returns the charge that a pulse takes from it. While the pump is disabled both idle and the
replica are tied to vctrl. The pulse mismatch is now 1.4 to 1.8 % at every point, successive pulses
agree within 1.0 %, and `sign_errors` stays 0 (first table below, transistors). The model bench's
figures moved as the second table below gives, because the up current no longer runs high, and every
model row there is still met. The up current now comes within 5 % of its settled value 3.2 to 6.4 ns
after the enable at codes 0 and 7, against 6.4 to 44.8 ns before, with the replica tied to vctrl
while the pump is off (the model bench's recovery decks, pairs 3.2 ns apart, at the same three
points). In DC the pump now matches as well as before or better, its static phase offset in the DC
bench's loop copy falls to about 1.4 ps, and the detector, pump and filter draw up to 0.129 mW,
within the pump's 0.2 mW budget (third table below). The trim ratio at ss/−40 °C falls from 2.129 to
2.106, further below the plan's 2.2:1. The in-lock run at tt counts no wrong cycle or sign, ends
with a phase error of 31.4° against 30.3°, and draws 2.81 mW against 2.73 mW (`signoff sim ...
inlock --corner tt`, commits 263c3be and cfcf063, transistors).

The first table lists the worst pulse mismatch over the eight trim codes at each point (`signoff sim
... pump`, commits cfcf063 and 263c3be, transistors).

| point     | before, % (code) | after, % (code) | after, successive pulses, % |
|-----------|------------------|-----------------|-----------------------------|
| tt/−40 °C | +9.61 (7)        | +1.68 (7)       | 0.56                        |
| tt/125 °C | +8.20 (6)        | +1.73 (6)       | 0.62                        |
| ss/−40 °C | +17.31 (0)       | +1.45 (7)       | 0.86                        |
| ss/125 °C | +7.53 (6)        | +1.81 (6)       | 1.02                        |
| ff/−40 °C | +12.37 (7)       | +1.54 (7)       | 1.03                        |
| ff/125 °C | +8.87 (7)        | +1.43 (2)       | 0.73                        |

The second table lists the model bench's figures before and after the fix (`signoff sim ... model`,
commit cfcf063 before, commit 3e4811e after, and commit a475708 with the same pump and model at
ss/125 °C, model).

| point      | bandwidth, MHz | phase margin, ° | cold lock, µs  | relock, µs     |
|------------|----------------|-----------------|----------------|----------------|
| tt/25 °C   | 4.159 → 3.780  | 63.32 → 63.24   | 1.707 → 1.707  | 0.683 → 0.683  |
| ss/125 °C  | 4.542 → 4.364  | 62.97 → 63.20   | 1.900 → 1.900  | 0.933 → 0.933  |
| ff/−40 °C  | 4.560 → 4.307  | 60.49 → 59.93   | 1.590 → 1.597  | 0.574 → 0.581  |

The third table lists the DC figures of the pump of commit 04c0de8 and of the pump of commit
3e4811e, whose devices the later commits keep (`signoff sim bench/blocks.toml pump --corner C --at
temp=T`, transistors). The mismatch is up over down at vctrl 0.35 V over the eight codes, and the
window's worst is over 0.20 to 0.50 V. The offset, power and trim ratio are the bench's `spo_ps`,
`power_mw` (detector, pump and filter at code 4) and `trim_ratio`.

| point     | mismatch at 0.35 V, %        | window's worst, % (code, V) | offset, ps     | power, mW       | trim ratio      |
|-----------|------------------------------|-----------------------------|----------------|-----------------|-----------------|
| tt/−40 °C | 0.32 to 0.43 → 0.05 to 0.23  | 3.18 → 3.18 (7, 0.20)       | −13.70 → 1.37  | 0.060 → 0.126   | 2.178 → 2.173   |
| tt/125 °C | 0.36 to 0.86 → 0.26 to 0.74  | 1.62 → 1.30 (0, 0.20)       | 0.16 → 0.42    | 0.052 → 0.129   | 2.194 → 2.198   |
| ss/−40 °C | 0.11 to 0.27 → 0.02 to 0.17  | 9.98 → 9.65 (7, 0.20)       | −32.10 → 1.41  | 0.056 → 0.093   | 2.129 → 2.106   |

**Pulse run start-up.** The first pulse run stopped with a time step too small 0.76 ns into the run,
in the detector's dynamic nodes, with the step already free at 50 ps. The step now stays fine until
the first reference edge. With three precharge cycles, code 0 of the pump of commit 04c0de8 read
51 % at ss/−40 °C, because that pump had not settled from its operating point (commit 12d2d86,
transistors). The run now precharges for six cycles before code 0.

**Low-pass on the amplifier's input.** A pulse steps vctrl by 4 to 7 mV on C2, and the new replica
loop follows part of that step. A 5 ns low-pass (25 kΩ, 0.2 pF) between vctrl and the amplifier's
input was tried to stop it, but it raised the mismatch at code 7 from +0.2 to +1.8 % at tt/25 °C,
likely because the replica then settles at a voltage that lags vctrl through a pulse train (a probe
run of the pulse deck, not kept). It was dropped.

**Model deck after the fix.** With the new pump the model's pump deck reads −1.7 to +1.8 % at
tt/25 °C but +1.9 to +4.5 % at ff/−40 °C, largest at codes 4 and 5, where the pulse run reads at
most 1.54 % (`signoff sim ... model --corner ff --at temp=-40`, commit 3e4811e, transistors). The
deck gives each code 3.2 ns from its trim change, and its first pulse comes 0.8 ns after the change,
before the replica has settled from the largest trim steps. The deck should give each code at least
two reference periods with ref and div together after its trim change, and code 0 as long after the
pump's enable. Its cycles should last one reference period, as in the loop, with each pulse's charge
integrated over its whole period and the currents fitted from the last of two pulses of each kind.
The detector's down pulses there are 7 to 9 ps wider than its up pulses, so the fit must keep the
measured widths.

**Bench cost.** The pulse run adds 21 to 27 CPU-s a point, and the pump's 16 new devices slowed
every run by about a tenth. The sign runs now bound the step as the pulse run does, fine from 250 ps
before each edge to 800 ps after it and 100 ps elsewhere. Their charges moved by at most 0.015 fC at
the six points, and a point now costs 60 to 74 CPU-s, against 80 to 117 before (commits 263c3be and
cfcf063, on a machine with other runs beside it).

## 22. Phase and ratio steps of the settling run

The settling run holds the ratio at the spread's bottom, then takes a 30° reference phase step and
a ratio step from 16.583 to 16.667, and the model runs from the same state with the same steps
(`model/model_compare.cpp`). Both traces go through `model/trace_measure.cpp`. The entries below
are the failures met on the way.

**Ratio step taken a div cycle apart.** The first run at tt gave 11.8 % on the ratio step, with
the transistor peak at 108.8 ns and the model's at 121.7 ns, while the phase step agreed within
3.1 % (`signoff sim signoff/kayspreadsynth.toml loop --corner tt`, commit 94238ea, detector, pump,
filter and bias on transistors against the model, the traces measured with that commit's
`loopmeas` and `model_compare`). Before the step both counted the same moduli cycle by cycle, with
the model's div 1.5° earlier. The logic takes the step through a toggle that ref_clk sends on the
edge after the write and div_clk samples, and the div edge there lay 0.8° after the reference
edge on transistors and 0.8° before it in the model. The model took the new ratio one div cycle
later, so its accumulator entered the 2/3 pattern at another phase, and its mean div phase over
the first pattern lay about 8° from the transistors'. The write is now placed so that the
toggle's div cycle ends with the smallest accumulator residue, where div is about 12° late, and
the same run gave 0.92 % (commit 545bfbe).

**Stop time cut by the deck.** The ss run of commit 545bfbe failed after its transient, because
`loopmeas` found the trace ending 3.3 ps before the stop time. The deck's `tran` takes tstop through
a control-section substitution, which keeps six digits, and a run of 300 settling cycles ended at
1.63083 µs instead of 1.630833 µs. The stop is now rounded up to 10 ps in `bench/loop_run.py`.

**Settling tail in the frequency window.** With 300 settling cycles the frequency window of 144
cycles ended at the phase step, 156 to 300 cycles after the release, and read 29.4 ppm at tt and
84.2 ppm at ss (commit 545bfbe, transistors, the ss trace measured up to its last sample). The
last 48 cycles of the same tt window read 3.0 ppm, so the loop was still settling. The run now
settles for 360 cycles before the phase step.

**Behavioural divider's count overflowed.** With 360 settling cycles the tt run of commit 9facf82
failed to find the ratio step's peak on transistors. The deck's divider counts its moduli in two
9-bit counters, and the run needed 535 div cycles: at the 512th the count wrapped, rise fell by
8,192 ring cycles and div stopped, so the phase error ran off by thousands of degrees. The phase
step, which ends before that cycle, was unaffected. The counters now have 10 bits, and the script
refuses a run of more than 1,000 div cycles.

**Run lost to a name clash.** The first tt run stopped after its transient with `TypeError: 'dict'
object is not callable`, because the register names were held in a variable that hid the script's
`values()` reader. The names are now held in `names`.

With these repairs every corner met both rows and the lock rows (`signoff sim
signoff/kayspreadsynth.toml loop --corner C` at commit c6f43f8, detector, pump, filter and bias on
transistors against the model, which repeated every figure of commit 918c1d6). The figures are
listed below. The CPU time was measured with other design runs sharing the machine.

| figure | tt | ss | ff |
|---|---|---|---|
| `ferr_ppm`, 144 cycles before the phase step | 3.17 | 37.3 | 6.58 |
| `vstart_off_mv` | −11.03 | −10.35 | −11.02 |
| phase step peak, transistors, degrees at ns | −35.04 at 219.7 | −33.63 at 209.4 | −36.12 at 187.8 |
| phase step peak, model, degrees at ns | −34.89 at 213.0 | −33.64 at 217.7 | −35.95 at 184.2 |
| `phase_step_pct` | 3.04 | 3.96 | 1.93 |
| ratio step peak, transistors, degrees at ns | 22.32 at 113.3 | 23.77 at 113.5 | 17.25 at 97.7 |
| ratio step peak, model, degrees at ns | 22.11 at 113.2 | 25.38 at 122.2 | 16.73 at 95.9 |
| `ratio_step_pct` | 0.91 | 7.72 | 3.06 |
| CPU-seconds in all (`cpu_s`) | 482 | 492 | 546 |
| of which block decks, transient's analysis, ring fit and the rest | 93, 331, 58 | 100, 336, 56 | 95, 379, 72 |
| transient steps before and from the phase step | 75,930 and 50,692 | 75,983 and 51,429 | 90,673 and 50,012 |

## 23. Pump deck of the characterisation after the pump fix

The characterisation's pump deck (`bench/char_pump.sp`) gave each trim code four 0.8 ns cycles
from its trim change, and its first pulse came 0.8 ns after the change. It now gives each code
seven reference periods of 3.33 ns, each period with its leading edge in the middle: three with
ref and div together, two with ref 300 ps ahead and two with div 300 ps ahead. The trim code
steps 50 ps before the code's first edge, so the fitted together period starts two periods after
the change, the first pulse three periods after it, and code 0's first pulse 11.2 ns after the
detector's enable. Each charge is integrated over its whole
period, and the up and down currents and the fixed charge are fitted from the last period of
each kind with the measured pulse widths, whose down pulses are 6.6 to 12.9 ps wider than the up
pulses. The step is held at 5 ps from 60 ps before each edge to 450 ps after it and at 50 ps
between. The entries below are the failures met on the way, from copies of the deck before
commit 3feee22, each run alone with the model bench's corner files at one point (transistors,
not kept).

**Div pattern a fall short.** The first copy read down pulses that grew by 457 ps a code, and it
stopped with a time step too small at 136 ns. The reference and div patterns are one code long
and repeated by ngspice's PWL `r=0`, which repeats up to the last point given. The div pattern
ended at its last fall, 19.54 ns, instead of at the code's end, so div ran 457 ps a code ahead
of ref. Both patterns now end with a point at the code's length.

**Step between edges.** Against a copy at 5 ps throughout, a step of 200 ps between the fine
windows moved the fitted up/down mismatch by up to 4.6 percentage points (code 5), a step of
100 ps by up to 0.7 and a step of 50 ps by 0.03 (ff/−40 °C). The deck uses 50 ps. Opening the
fine window 60 ps instead of 200 ps before each edge cut the time points by 11 % and moved no
fitted current by more than 0.002 % at ss/−40 °C. The trim step then moved from 150 ps to 50 ps
before the edge, inside the fine window, and no fitted current at ff/−40 °C moved by more than
0.015 %.

**Two periods to settle.** With two periods together after the trim change and the currents
fitted from the second together period and the second pulse of each kind, the fit at ss/−40 °C
moved by up to 0.39 percentage points (code 4, where every trim bit changes) against four
periods. With three periods it moved by at most 0.12 there and 0.03 at ff/−40 °C, so the deck
takes three. The first up pulse after the together periods carries 1.3 to 1.6 % more charge
than the second at ff/−40 °C, and the first down pulse 0.4 to 0.5 % more, so each kind gets two
pulses and the second is fitted.

The first table lists the fitted up/down mismatch, (i_up − i_dn) over their mean from
`params.txt`, before and after, beside the pulse mismatch of the pump bench's pulse run where
its temperature matches. The deck's own charge mismatch of its last up and down pulses is the
quantity that the pulse run reads, and agrees with it within 0.2 percentage points at
ff/−40 °C and 0.8 at ss/125 °C, where the deck's down pulses are 12.1 to 12.9 ps wider than its
up pulses. The runs are `signoff sim signoff/kayspreadsynth.toml model --corner C --at temp=T`
at commit 6fe201e before and 3feee22 after, and `signoff sim signoff/kayspreadsynth.toml pump
--corner C --at temp=T` at commit 3feee22, all on transistors.

| point     | figure, % by code                | 0     | 1     | 2     | 3     | 4     | 5     | 6     | 7     |
|-----------|----------------------------------|-------|-------|-------|-------|-------|-------|-------|-------|
| tt/25 °C  | fit, before                      | +1.34 | +0.57 | −1.67 | −1.28 | −0.29 | +1.77 | −1.66 | −0.55 |
| tt/25 °C  | fit, after                       | +0.83 | +0.59 | +0.55 | +0.48 | +0.45 | +0.48 | +0.49 | +0.48 |
| tt/25 °C  | deck's pulse charges, after      | −1.38 | −1.01 | −0.82 | −0.66 | −0.46 | −0.26 | −0.10 | +0.03 |
| ss/125 °C | fit, before                      | +1.09 | −1.77 | −5.23 | −4.50 | −5.28 | −1.12 | −5.69 | −4.19 |
| ss/125 °C | fit, after                       | +1.19 | +1.09 | +1.05 | +0.96 | +0.51 | +0.61 | +0.60 | +0.52 |
| ss/125 °C | deck's pulse charges, after      | +0.65 | +1.11 | +1.04 | +0.97 | +1.01 | +1.04 | +1.02 | +0.94 |
| ss/125 °C | pump bench's pulse run           | +1.02 | +1.32 | +1.24 | +1.21 | +1.61 | +1.72 | +1.81 | +1.72 |
| ff/−40 °C | fit, before                      | +2.12 | +3.00 | +1.90 | +2.09 | +3.95 | +4.47 | +2.86 | +3.49 |
| ff/−40 °C | fit, after                       | +0.85 | +0.83 | +0.85 | +0.87 | +1.08 | +1.26 | +1.43 | +1.59 |
| ff/−40 °C | deck's pulse charges, after      | −0.42 | −0.16 | +0.07 | +0.28 | +0.62 | +0.94 | +1.24 | +1.50 |
| ff/−40 °C | pump bench's pulse run           | −0.43 | −0.00 | +0.26 | +0.42 | +0.64 | +0.91 | +1.28 | +1.54 |

The second table lists the model bench's figures from the same runs before and after (model).
Every model row stays met. The bandwidth at ss/125 °C rises with the top codes' up current,
which the old deck read about 5 % lower (60.1 against 63.3 µA at code 7).

| point     | bandwidth, MHz | phase margin, ° | cold lock, µs | relock, µs    | spread, %       | wander, ppm |
|-----------|----------------|-----------------|---------------|---------------|-----------------|-------------|
| tt/25 °C  | 3.780 → 3.772  | 63.24 → 63.23   | 1.707 → 1.703 | 0.683 → 0.680 | 0.5028 → 0.5028 | 962 → 963   |
| ss/125 °C | 4.364 → 4.538  | 63.20 → 62.97   | 1.900 → 1.897 | 0.933 → 0.930 | 0.5026 → 0.5025 | 887 → 908   |
| ff/−40 °C | 4.307 → 4.253  | 59.93 → 59.80   | 1.597 → 1.597 | 0.581 → 0.581 | 0.5034 → 0.5035 | 1134 → 1127 |

**Deck cost.** The deck simulates 186.7 ns instead of 26.7 ns. Run one after the other in one
folder, on a machine with other runs beside it, the old deck took 11.3 to 14.2 CPU-s and the new
one 21.9 to 25.3 CPU-s at ff/−40 °C and ss/125 °C, about 10 CPU-s more a point, against 100 to
160 CPU-s for the whole characterisation. A copy at 5 ps throughout took 43.5 CPU-s.

## 24. Ring decks with the ring's real loads

The characterisation's ring decks (`bench/char_ring.sp`, band search and curves) now load the
buffer with the running prescaler and the driver with its 20 fF, and every control of the ring,
buffer, prescaler and driver leaves an INVx1 cell of the kit, as in the loop. vcal still comes
from the bias deck's mid tap through its measured resistance. The entries below are the failures
met on the way.

**Curve slower than the loop's ring.** The curve deck ran the ring 0.13 % slower than the whole
transistor loop at the same vctrl, which put the in-lock run's preset +1,224 ppm off lock at tt
(section 20). None of the three differences in the ring's surroundings caused it. The deck's
maximum step did: 6 ps, against the 4 ps of the loop runs, and trap's error slows the ring as
the step grows. The table below gives the ring's frequency in band 9 at vctrl 0.314024 V, the
in-lock run's preset, at tt and 25 °C. Each deck row is the mean of five to nine 1 ns counts from
a copy of the curve deck run alone in ngspice (commit 1583e3c, transistors).

| surroundings | maximum step | frequency, GHz |
|---|---|---|
| 3 fF load, controls from sources through 2 kohm, vctrl through 1.9 kohm | 6 ps | 4.99964 |
| as above, vctrl through 1.9 kohm with 6 pF (C2) | 6 ps | 4.99970 |
| as above, vctrl from a source alone | 6 ps | 4.99971 |
| 3 fF load, controls through INVx1 cells | 6 ps | 4.99968 |
| 3 fF load, controls from sources | 4 ps | 5.00646 |
| as above, vcal from a source alone rather than through the tap's 87.6 kohm | 4 ps | 5.00646 |
| prescaler and driver as load, controls from sources | 4 ps | 5.00639 |
| 3 fF load, controls through INVx1 cells | 4 ps | 5.00638 |
| prescaler and driver, INVx1 cells, vctrl from a source alone | 4 ps | 5.00638 |
| 3 fF load, controls from sources | 3 ps | 5.00870 |
| 3 fF load, controls from sources | 2 ps | 5.01011 |
| 3 fF load, controls from sources | 1 ps | 5.01130 |
| whole loop, 15 periods before the release (in-lock run, commit 34646de) | 4 ps | 5.00612 |

The loads, the control cells, the vcal path and the vctrl path each moved the ring by less than
20 ppm, and the step by 1,360 ppm from 4 to 6 ps. The ring decks now take the whole-loop run's step, 4 ps, and
3 ps at the fast corner. The ring at 4 ps still runs 0.10 % below its 1 ps frequency, and the
model, the settling run and the in-lock run all share that error.

**Operating point with the real loads.** With the prescaler running and the buffer enabled, the
deck's operating point failed in gmin and source stepping at some of the nine corner and
temperature points (tt at 25 °C in the curve deck, for example), each time with singular-matrix
warnings on the internal nodes of the band bank's gate capacitors. Holding the ring stopped as
well moved the failures to 125 °C, and `.ic` on the ring's nodes did not mend them. The deck now
holds clk low and the prescaler reset through the operating point, with the ring's enable high,
and releases them 20 to 40 ps into the transient. With `rshunt=1e9` and gmin stepping in halves
(`gminfactor=2`, as the other block decks use), both ring decks reached their operating point
and ran at tt, ss and ff at −40, 25 and 125 °C (`bench/characterise.sh FOLDER ring` at each
point, commit bdb1cd2, transistors).

With both repairs the in-lock run's ring starts within 100 ppm of lock before the release at
every corner, as the table below gives (`signoff sim signoff/kayspreadsynth.toml inlock --corner
C`, commit bdb1cd2, transistors). The lock voltages at section 20's commit 34646de were 0.31406 V
(tt) and 0.35345 V (ss), with a preset of +1,224 ppm at tt.

| corner | band | lock voltage, V | fpreset_ppm | count_errors | sign_errors | ring decks' CPU, s |
|---|---|---|---|---|---|---|
| tt | 9 | 0.31145 | −40 | 0 | 0 | 81.7 |
| ss | 12 | 0.35048 | −46 | 0 | 0 | 94.4 |
| ff | 7 | 0.35350 | −90 | 0 | 0 | 105.8 |

The model bench's figures before and after are given below (`signoff sim
signoff/kayspreadsynth.toml model --corner C --at temp=T`, before at commit b38473d for tt and ss
and 1583e3c for ff, whose decks differ only in comments, and after at dabb619, model from
transistor decks). Every row stays met. `bench/model_cases.sh` at commit b76c385 gave
the same figures and parameters, and `make logic` ran its 26 cases on the new parameter files
with no failure.

| point | figure | before | after |
|---|---|---|---|
| tt, 25 °C | bw_mhz, pm_deg | 4.159, 63.32 | 4.181, 63.35 |
| | cold_lock_us, relock_us | 1.707, 0.683 | 1.683, 0.683 |
| | spread_pct, wander_ppm | 0.5027, 974 | 0.5027, 979 |
| ss, 125 °C | bw_mhz, pm_deg | 4.542, 62.97 | 4.602, 62.89 |
| | cold_lock_us, relock_us | 1.900, 0.933 | 1.906, 0.914 |
| | spread_pct, wander_ppm | 0.5025, 905 | 0.5025, 916 |
| ff, −40 °C | bw_mhz, pm_deg | 4.560, 60.49 | 4.589, 60.57 |
| | cold_lock_us, relock_us | 1.590, 0.574 | 1.588, 0.570 |
| | spread_pct, wander_ppm | 0.5032, 1,168 | 0.5032, 1,178 |

The curves rose by 0.10 to 0.19 %, so the lock voltage fell by about 2.6 mV (0.3124 to 0.3098 V
in tt's worst cold lock), where the bowed curve is steeper, and the bandwidth rose by 0.5 to
1.3 %. The band table moved by −0.05 to +0.25 %, which moves the target midway between two
bands (ss at 125 °C: 304.89 to 305.30 MHz). There the worst cold lock moved from band 12 at the
nominal target to band 13 at the midway target, 6 ns longer, and the worst relock from the
nominal target to the midway one, 19 ns shorter. The spread stayed, and the wander grew with the
bandwidth, by 0.5 to 1.2 %.

**Cost of the real loads.** The prescaler and driver double the deck's devices, and the ring
decks' CPU rose about three times. The table below gives the ring decks' CPU, bias deck included,
run side by side before and after on the same shared machine (`bench/characterise.sh FOLDER
ring` with the corner's files, commits 1583e3c and bdb1cd2, transistors).

| point | before, s | after, s |
|---|---|---|
| tt, 25 °C | 27.2 | 73.9 |
| ss, 125 °C | 27.1 | 77.1 |
| ff, −40 °C | 26.5 | 103.2 |

The model bench at ff and −40 °C took 112 CPU-seconds before and 168 after, and 67 s and 112 s
of wall time, as the ring decks and the pump's recovery deck at code 0 ran after the bias deck
on one chain. That recovery deck now follows the other pump decks, so the two chains of decks
take about the same time. Over CI's fifteen ring-deck runs (nine model points, three in-lock and
three loop corners) the added cost is about 15 CPU-minutes on this machine, which leaves the
ring decks' cost open.

The figures above were taken on the pump before section 21's fix. With both the mended pump and
the ring decks with real loads, the model bench gives the figures below (`bash
bench/model_cases.sh`, which runs `signoff sim signoff/kayspreadsynth.toml model` at each point,
commit d7e278b, model from transistor decks), against section 23's figures on the mended pump
alone. Every row stays met, and `make logic` ran its 26 cases on the parameter files of that run
with no failure.

| point     | bandwidth, MHz | phase margin, ° | cold lock, µs | relock, µs    | wander, ppm |
|-----------|----------------|-----------------|---------------|---------------|-------------|
| tt/25 °C  | 3.772 → 3.808  | 63.23 → 63.26   | 1.703 → 1.683 | 0.680 → 0.683 | 963 → 967   |
| ss/125 °C | 4.538 → 4.598  | 62.97 → 62.89   | 1.897 → 1.903 | 0.930 → 0.911 | 908 → 919   |
| ff/−40 °C | 4.253 → 4.280  | 59.80 → 59.88   | 1.597 → 1.595 | 0.581 → 0.577 | 1127 → 1136 |

The settling run at tt, on the cubic fitted to the new curve, still starts 11.03 mV below lock
and ends 0.42 ppm from it, against 0.46 ppm before, with a final phase error of 2.2° (`signoff
sim signoff/kayspreadsynth.toml loop --corner tt`, commit b35217b, transistor detector, pump,
filter and bias). It took 418 CPU-seconds, against 329 s for commit 34646de.

## 25. Driver bench behind a ring-like source

The drv bench (`bench/drv.sp`) drives the buffer from `bench/ring_source.inc`, a trapezoid with
the ring's own 20 to 80 % edges, levels and duty at vdd/2 at the corner and temperature, through
the ring's output resistance. The buffer drives the running prescaler and the driver, and the
driver drives the PHY clock input's 20 fF. The bench measures 16 cycles at 5 GHz after six that
settle. The source's values come from `bench/ring_edges.sp` at vctrl 0.35 V in the band nearest
5 GHz, with the ring loaded by the buffer, the running divide-by-2 and the driver, as the ring
bench loads it. The output resistance is the extra delay from n2 to the ring's node for 50 fF
more load, over that load. The table below gives the ring's figures (`signoff sim
bench/blocks.toml ring_edges --corner C --at temp=T`, commit d392163, transistors). Over vctrl
0.22 to 0.48 V the ring's edges move by up to 4.6 ps and its duty by up to 1.3 percentage points
at each point.

| point | f, GHz | rise, ps | fall, ps | duty, % | levels, % of vdd | resistance up and down, ohm |
|---|---|---|---|---|---|---|
| tt, −40 °C | 5.112 | 27.6 | 46.4 | 50.29 | −7.4 to 94.8 | 74.3, 68.5 |
| tt, 25 °C | 5.095 | 29.4 | 47.9 | 49.03 | −7.0 to 93.8 | 82.3, 71.4 |
| tt, 125 °C | 5.007 | 32.0 | 50.9 | 47.52 | −5.6 to 92.1 | 89.2, 73.5 |
| ss, −40 °C | 4.901 | 28.4 | 44.4 | 49.79 | −7.8 to 94.9 | 102.6, 88.2 |
| ss, 25 °C | 5.086 | 28.7 | 44.6 | 48.02 | −7.6 to 93.9 | 113.8, 92.3 |
| ss, 125 °C | 5.003 | 31.7 | 48.7 | 46.57 | −6.0 to 92.1 | 122.1, 94.6 |
| ff, −40 °C | 4.994 | 28.6 | 50.2 | 51.01 | −7.3 to 95.2 | 54.4, 52.9 |
| ff, 25 °C | 5.032 | 29.7 | 50.9 | 49.83 | −6.8 to 94.0 | 59.6, 55.4 |
| ff, 125 °C | 4.981 | 31.7 | 53.1 | 48.40 | −5.4 to 92.3 | 64.8, 57.7 |

ngspice does not take `temper` in a `.param` line ("Undefined parameter [temper]"), so the source
holds one pulse for each temperature and a B source picks one by `temper`. The corner is picked
from `rspread` as the corners set it, so a crossing that sets `rspread` alone reads the source of
another corner.

**Duty offset of the buffer.** The buffer leaves the clock high 1.5 to 2.2 percentage points
longer than the ring does (48.3 to 53.1 % against 46.6 to 51.0 %), and the driver with a 4-fin
gate pull-up passed that on, from 48.7 to 53.3 %, 51.0 % on average. The gate's pull-up now has
5 fins, as many as each device of its series pull-down, which takes 0.8 to 1.5 percentage points off
(1.1 on average) and centres the driver's duty on 49.8 %. The buffer keeps its offset, because it
also clocks the prescaler, whose figures and the characterisation's ring decks would move with
it. The table below gives the drv bench's figures before (the 4-fin pull-up of commit e6bca89 in
the same bench) and after (`signoff sim signoff/kayspreadsynth.toml drv --corner C --at temp=T`,
commit b351085, transistors). The edges and power barely move. The buffer's own duty is the same
in both runs within 0.03 percentage points.

| point | duty, %, before | duty, %, after | rise and fall, ps, before | rise and fall, ps, after | power, mW, before | power, mW, after | buffer duty, % |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 52.36 to 52.46 | 51.40 to 51.50 | 13.8, 14.1 | 13.8, 13.9 | 0.0591 | 0.0592 | 52.38 to 52.43 |
| tt, 125 °C | 49.45 to 49.57 | 48.21 to 48.32 | 17.5, 16.9 | 17.6, 16.4 | 0.0602 | 0.0603 | 49.13 to 49.20 |
| ss, −40 °C | 51.97 to 52.06 | 50.74 to 50.83 | 17.9, 18.2 | 17.9, 17.8 | 0.0524 | 0.0525 | 51.98 to 52.03 |
| ss, 125 °C | 48.65 to 48.77 | 47.13 to 47.24 | 22.9, 21.6 | 22.9, 21.0 | 0.0531 | 0.0531 | 48.27 to 48.33 |
| ff, −40 °C | 53.15 to 53.28 | 52.32 to 52.44 | 10.9, 11.3 | 10.8, 11.1 | 0.0671 | 0.0671 | 53.07 to 53.13 |
| ff, 125 °C | 50.01 to 50.13 | 48.98 to 49.09 | 13.7, 13.6 | 13.7, 13.1 | 0.0687 | 0.0687 | 49.88 to 49.96 |

The largest distance from 50 % fell from 3.28 (ff, −40 °C) to 2.87 percentage points (ss,
125 °C). The swing is 101.5 to 102.5 % of vdd at every point, as the output overshoots both
rails. Each point took 7.0 to 10.3 CPU-seconds, about 0.9 CPU-minutes for the six.

With the wider pull-up the ring bench at tt and −40 °C moved its band ends by at most 0.03 %,
and the in-lock run at tt its ring preset by 8 ppm and its power by 0.01 %, as the table below
gives. Before is a copy of commit
185de67 with the 4-fin pull-up, after is commit b351085 (`signoff sim
signoff/kayspreadsynth.toml ring --corner tt --at temp=-40` and `signoff sim
signoff/kayspreadsynth.toml inlock --corner tt`, transistors). The ring runs took 105 and 107
CPU-seconds, the in-lock runs 263 and 292.

| run | figure | before | after |
|---|---|---|---|
| ring, tt, −40 °C | fmin_ghz, fmax_ghz | 2.9637, 8.1055 | 2.9641, 8.1074 |
| | overlap_min | 0.5158 | 0.5147 |
| | band steps, % | 5.695 to 6.140 | 5.716 to 6.131 |
| inlock, tt | lock voltage of the ring fit, V | 0.31132 | 0.31134 |
| | fpreset_ppm | −84 | −76 |
| | count_errors, sign_errors | 0 of 11, 0 of 12 | 0 of 11, 0 of 12 |
| | phase error at the first comparison and the end, degrees | 56.16, 31.22 | 56.16, 31.21 |
| | power_mw | 2.8062 | 2.8064 |

## 26. Settling run's start offset at ss

**Start 8.22 mV off lock.** In CI's run of commit 9dd6fde the settling run at ss released 8.22 mV
below its lock voltage, short of the 10 mV that it must keep, while tt and ff kept 10.96 and
11.05 mV (`loop` bench, detector, pump, filter and bias on transistors). The ring decks with real
loads had moved the lock voltage of the spread's bottom at ss to 0.33965 V, and the tap nearest
11 mV below it lay 10.52 mV below. The filter then rose by 2.3 mV before the release, because the
TEST_EN sequence enables the pump 23 ns ahead of the release while div is held, and at ss the
chord sets trim code 6. A first repair took the tap at or below 12.5 mV under lock and left
9.72 mV at ss, with a rise of 3.0 mV from the lower tap (`signoff sim
signoff/kayspreadsynth.toml loop --corner ss`, commit b17e8ce, transistors).

**Fix.** The settling runs take the tap at or below 14 mV under lock. The start offsets are now
13.96, 11.22 and 14.05 mV at tt, ss and ff, and `ferr_ppm` reads 4.87, 50.38 and 8.42 ppm
against 2.20, 36.72 and 7.63 in CI's run of 9dd6fde, the ss tail being longer from the larger
start. The comparison's figures moved by at most 0.07 percentage point (`signoff sim
signoff/kayspreadsynth.toml loop --corner C`, commit 8688975, transistors against the model).

## 27. Pump bench in the sign-off and the pump's mirrors

The sign-off's pump bench (`bench/pump_run.py`) now prints every figure that `make pump` printed
and the seeded offset and reference spur besides, so `make pump` and `bench/pump.sp` are gone.
After the three sign runs it takes the pulse run, which ends with three cycles at code 4 with ref
and div together and reads the pump's current there through a 0 V meter for the spur. One DC deck
of the bias block and the pump then reads every code over vctrl 0.20 to 0.50 V in 50 mV steps, the
pump's supply at code 7 and the up/down offset over 16 seeds, and two short ring runs give the
ring's gain at integer lock by 17. The bench ran at every corner at −40 and 125 °C, ff included.
The entries below are the failures met on the way.

**Echo lines split by notes.** The first DC deck printed `dn_c7_ua =` on one line and its values
several lines later, after ngspice's notes on gmin stepping, and the bench stopped with a list
that was not numbers (commit 1958900, ss/−40 °C). ngspice writes its notes to stderr, likely
unbuffered, and its echoes to stdout through a buffer, and the run's log holds both. The DC deck now keeps
every value in the const plot and echoes them all after the last analysis. ngspice also keeps the
quotes around an echo that holds a vector, which the reader accepts.

**Replica amplifier starved at low vctrl.** The first runs of the whole bench on the pump of commit
e39d7bf read a DC up/down mismatch of −10.1 % at ss/−40 °C, −3.5 % at tt/−40 °C and −2.4 % at
ff/−40 °C, each at code 7 and vctrl 0.20 V, and at most 0.8 % from 0.25 V up. The trim ratio fell
to 2.110 there (first table below). An operating-point run at ss/−40 °C, code 7 and vctrl 0.20 V
showed the cause: the amplifier's 64-fin input pair needed 0.17 V of gate drive, which left its
tail 31 mV of drain voltage, so the tail carried 4.6 µA instead of twice the 6.2 µA that the vbp
diode needed. The pair could not balance, and rep settled at 0.105 V, 95 mV below vctrl, where
the replica's sink ran in triode (scratch deck of the bias block and the pump, not kept). The
pair is now 256 fins and runs at half the current, with the vbp diodes at 16 fins (each up source
is 16.75 of one) and the tail at 8, 1 and 2 fins. At the same point the tail now keeps 72 mV
and rep comes within 10 mV of vctrl. A pair of 256 fins with the
old diodes and tail was also run (DC and pulses, not kept). It gave 0.91 % at ss/−40 °C and
1.49 % pulse mismatch at ss/−40 °C and ff/−40 °C, against 0.52 % and 1.00 to 1.15 % for the
chosen pump, which was kept.

**Mirrors out of weak inversion.** Operating-point runs of the new pump (tt/25 °C, ss/125 °C,
ff/−40 °C and ss/−40 °C, codes 0 and 7, vctrl 0.20 and 0.50 V, not kept) put the 240 nm nmos
mirrors (diode, sinks, replica sinks, tail) at gm/Id 13 to 22 /V, in moderate inversion. At
vctrl 0.20 V and code 7 the sink's drain already sits at its saturation voltage at ss, so a
longer sink would lose current there. The 80 nm up sources and vbp diodes run at gm/Id 15 to
36 /V, weak inversion at −40 °C, and at vctrl 0.50 V and ss they keep 0.15 V, about their
saturation voltage, so they stay as they were. The bias block's unit-current mirror (`Nref`
and `Nout`, its lines 49 and 52) was 8 fins at 40 nm and is now 8 fins at 80 nm, at gm/Id 9.7
to 15.8 /V with 84 mV to spare at ss/125 °C. At 160 nm it ran out of drain voltage at ss/125 °C
(saturation voltage 0.32 V against 0.33 V), so 80 nm was kept. The code 4 current over the 16
seeds now spans 18.1 to 142.5 µA at ss/−40 °C, against 14.2 to 163.7 µA before.

**Trim ratio.** The ratio stays below 2.2:1 at 125 °C, at 2.172 to 2.174 (second table below).
The sink's fins give 94/67 × 24/15 = 2.245, but the bit-2 step, which shrinks the diode, raises
every mirror's gate voltage, and the steps lose 1.7 to 2.5 % at 0.35 V and up to 3.3 % at 0.20 V
and 125 °C, where code 7's sink nears triode. Three attempts were made. The amplifier's repair raised
the ratio at vctrl 0.20 V and −40 °C from 2.110 to 2.202 (ss) and from 2.176 to 2.205 (tt). The
bias mirror at 80 nm moved the bit-2 step by 0.03 percentage points (DC deck, ss/−40 °C, not
kept). A 3-fin third sink segment (code 3 of 95 fins) gave 2.196 to 2.213 at tt/125 °C and 2.222
at ss/−40 °C, with a step of 12.85 % from code 2 to 3 (DC deck, not kept), so it was dropped.
With steps of at most 12 % the fins can give at most 1.12^7 = 2.21, so the 2.2:1 ratio and the
12 % steps cannot both hold while the steps lose 1.7 to 3.3 %. The largest step is now 12.08 to
12.80 %, always the bit-2 step from code 3 to 4.

The first table gives the DC and pulse mismatch before and after, the worst over the eight codes
and over vctrl 0.20 to 0.50 V (`signoff sim signoff/kayspreadsynth.toml pump --corner C --at
temp=T`, commit e39d7bf's pump before, from a scratch copy of the tree whose pump and bias files
were that commit's, and commit e3bf1bc after, transistors). The DC mismatch is the up current less
the down current over their mean, and the pulse mismatch is that of the 300 ps pulses at 0.35 V.

| point     | DC mismatch before, % (code, V) | DC mismatch after, % (code, V) | pulse mismatch before, % | pulse mismatch after, % |
|-----------|---------------------------------|--------------------------------|--------------------------|-------------------------|
| tt/−40 °C | −3.48 (7, 0.20)                 | −0.40 (7, 0.20)                | +1.68                    | −0.58                   |
| tt/125 °C | +0.54 (1, 0.50)                 | +0.64 (1, 0.50)                | +1.69                    | +1.82                   |
| ss/−40 °C | −10.11 (7, 0.20)                | −0.52 (7, 0.20)                | +1.45                    | −1.00                   |
| ss/125 °C | +0.57 (1, 0.50)                 | +0.76 (1, 0.50)                | +1.72                    | +1.97                   |
| ff/−40 °C | −2.42 (7, 0.20)                 | −0.35 (7, 0.20)                | +1.54                    | −1.15                   |
| ff/125 °C | +0.45 (1, 0.50)                 | +0.60 (0, 0.20)                | +1.43                    | +1.35                   |

The second table gives the remaining figures of the same runs after the repair. The currents are
at vctrl 0.35 V, the ratio is code 7's mean current over code 0's at the worst vctrl, the overlap
is that of up and dn with ref and div together, and the power is the pump's supply at code 7 with
both switches off. `offset_pct` is the worst |up − down| over their mean at code 4 and 0.35 V
over 16 seeds of 20 mV threshold offsets on each of the 106 transistors of the pump and bias
block, drawn from Python's `random.Random(seed)`, seeds 1 to 16.

| point     | code 0 up/dn, µA | code 7 up/dn, µA | trim ratio (V) | steps, %      | overlap, ps | power, mW | offset_pct (seed), sigma, % | spur_dbc |
|-----------|------------------|------------------|----------------|---------------|-------------|-----------|-----------------------------|----------|
| tt/−40 °C | 35.98 / 35.99    | 79.56 / 79.62    | 2.205 (0.20)   | 11.76 to 12.72 | 56.7        | 0.165     | 120.4 (7), 79.9             | −103.4   |
| tt/125 °C | 36.58 / 36.44    | 80.07 / 79.81    | 2.175 (0.20)   | 11.62 to 12.31 | 67.0        | 0.178     | 88.9 (5), 57.1              | −102.9   |
| ss/−40 °C | 28.23 / 28.24    | 62.30 / 62.36    | 2.200 (0.50)   | 11.72 to 12.60 | 71.0        | 0.123     | 120.7 (7), 79.9             | −107.0   |
| ss/125 °C | 28.63 / 28.51    | 62.53 / 62.33    | 2.172 (0.20)   | 11.52 to 12.08 | 84.8        | 0.132     | 89.0 (5), 57.1              | −107.5   |
| ff/−40 °C | 47.52 / 47.52    | 105.17 / 105.24  | 2.206 (0.20)   | 11.78 to 12.80 | 46.9        | 0.228     | 119.7 (7), 79.6             | −99.3    |
| ff/125 °C | 48.33 / 48.15    | 105.92 / 105.59  | 2.174 (0.20)   | 11.61 to 12.43 | 55.0        | 0.246     | 88.5 (5), 56.8              | −100.4   |

The seeded offset is large because every device takes the full 20 mV, whatever its size, and the
up source and its replica run in weak inversion (20 mV moves a weak-inversion current by about
50 %). The spur comes from a vctrl ripple of 1.1 to 2.9 µV at the reference rate, with the ring's
measured gain of 2.21 to 2.32 GHz/V in the band nearest 5.1 GHz (bands 7 to 12). The ripple
ignores leakage and mismatch, so the figure bounds only the pump's own switching. The power at
code 7 exceeds the 0.2 mW budget at ff (0.228 and 0.246 mW), and is 0.165 and 0.178 mW at tt.

The model bench's figures before and after are given below (`signoff sim
signoff/kayspreadsynth.toml model --corner C --at temp=T`, before from the same scratch copy,
after from `bench/model_cases.sh` at commit e3bf1bc, model from transistor decks). Every row
stays met. The bandwidth falls by about 1 %, because the fitted up current is lower at every code.
After the merge with the driver bench and the settling run's deeper start (commit cd135e0),
`bench/model_cases.sh` gave the same figures but the relock at tt/25 °C (0.680 µs) and the wander
there (966 ppm), and the parameter files in `tests/cases/` come from that run. `make logic` ran
its 26 cases on them with no failure.
The settling run at ss with the new pump starts 11.29 mV below lock at the release, against
11.22 mV in section 26, ends at 50.90 ppm against 50.38 ppm, and gives `phase_step_pct` 1.26 and
`ratio_step_pct` 1.24 (`signoff sim signoff/kayspreadsynth.toml loop --corner ss`, commit 279ae9e,
detector, pump, filter and bias on transistors against the model, 639 CPU-seconds on a loaded
machine). The loop bench was not rerun at tt and ff.

| point     | bandwidth, MHz | phase margin, ° | cold lock, µs | relock, µs    | spread, %       | wander, ppm |
|-----------|----------------|-----------------|---------------|---------------|-----------------|-------------|
| tt/25 °C  | 3.808 → 3.776  | 63.26 → 63.24   | 1.683 → 1.683 | 0.683 → 0.683 | 0.5028 → 0.5028 | 967 → 961   |
| ss/125 °C | 4.598 → 4.543  | 62.89 → 62.97   | 1.903 → 1.906 | 0.911 → 0.914 | 0.5025 → 0.5025 | 919 → 910   |
| ff/−40 °C | 4.280 → 4.238  | 59.88 → 59.78   | 1.595 → 1.598 | 0.577 → 0.581 | 0.5035 → 0.5035 | 1136 → 1128 |

**Bench cost.** The sign runs now step from 200 ps before each cycle's leading edge to 450 ps
after it, as the pulse run does, with the leading edge on the period, instead of from 250 ps
before the reference edge to 800 ps after it. The spur's own transient (6 cycles, 13 s at
ss/−40 °C) was folded into the pulse run's last three cycles. The whole bench took 76.6 to 109.4
CPU-seconds a point on a machine with other design runs beside it (load 9 to 15 on 8 cores): three
sign runs 11 to 23 s each, the pulse run 24 to 36 s, the DC deck 8 to 19 s and the ring runs 4 to
11 s (ngspice's analysis times). A quiet machine will read less, but some points may still exceed
90 CPU-seconds.

With the new pump the in-lock run at tt counts no wrong cycle or sign, starts 110 ppm below lock,
ends with a phase error of 31.4° and draws 2.80 mW (`signoff sim signoff/kayspreadsynth.toml
inlock --corner tt`, commit e3bf1bc, transistors, 17,114 steps and 251 CPU-seconds). The parameter
files in `tests/cases/` come from the model runs above, and `make logic` ran its 26 cases on them
with no failure and `reset_unknowns = 0`. The planted fault `updn_swapped`, applied to a scratch
copy of the tree, gave `sign_errors = 24` and missed `pump_sign` at tt/−40 °C, and the bench ran to
its end with the fault (85 CPU-seconds).

## 28. Cost of the characterisation

CI's clean-clone run of commit 9dd6fde spent 30.2 CPU-minutes in the model bench over its nine
points and 28.7 in the reversed-trim fault, which reruns it, against 26 for both in the
architecture's budget. The characterisation's decks take nearly all of a point's CPU, so each was
measured and the decks that wait between pump edges at the fine step were changed. Every CPU
figure below was taken on the shared 8-core machine with other design runs beside it (load
average 9 to 15), where one deck run twice with the same iteration count took 47.8 and 67.9
CPU-s. The iteration counts (ngspice's `rusage all` on copies of the decks) do not depend on the
load and are the better measure.

**Where the CPU goes.** The table below lists each deck's CPU in the model bench before and after
(`signoff sim signoff/kayspreadsynth.toml model --corner C --at temp=T`, before at commit a63f0ba,
after at b8101ce through `bash bench/model_cases.sh`, transistors) and its Newton iterations at
ff and −40 °C (copies of the same decks with `rusage all`, before and after run one after the
other, commit b8101ce for the ring decks and 973ec55 for the others, which have the same pump
decks).

| deck        | ff/−40 °C CPU, s | ss/125 °C CPU, s | iterations, ff/−40 °C | transient time points, ff/−40 °C |
|-------------|------------------|------------------|-----------------------|----------------------------------|
| bias        | 2.5 → 2.8        | 2.9 → 1.8        | 1,765                 | none                             |
| pump        | 22.7 → 27.7      | 25.4 → 22.3      | 31,211                | 10,934                           |
| pchg        | 2.3 → 1.8        | 1.9 → 1.5        | 2,638                 | 1,030                            |
| presc       | 8.1 → 7.3        | 8.9 → 8.4        | 9,966                 | 2,978                            |
| limit_up    | 19.0 → 10.2      | 18.9 → 11.8      | 18,039 → 14,365       | 6,706 → 4,919                    |
| limit_down  | 21.9 → 9.5       | 14.1 → 11.2      | 18,528 → 14,590       | 6,727 → 4,952                    |
| recovery7   | 33.5 → 18.3      | 34.0 → 15.3      | 34,983 → 18,716       | 14,750 → 6,380                   |
| recovery0   | 28.3 → 14.7      | 34.9 → 15.6      | 35,134 → 18,842       | 14,750 → 6,380                   |
| ring_search | 64.3 → 49.9      | 59.8 → 32.8      | 29,648 → 28,087       | 7,302                            |
| ring_curve  | 62.9 → 43.9      | 58.2 → 37.4      | 28,445 → 27,198       | 7,171                            |
| total       | 265.5 → 186.0    | 259.0 → 158.2    | 210,357 → 167,378     |                                  |

In the ring decks 86 % of the transient's time is device evaluation, 8 % factoring and 2 %
solving (ring_curve at ff and −40 °C, sparse solver). An iteration of the ring decks costs about
twice one of the pump decks, so they hold about half of the characterisation's CPU after the
changes.

**Pump limit and recovery decks.** Both limit decks and both recovery decks ran at a 5 ps step
throughout, although the detector needs it only while it switches. They now take the pump deck's
step bound (`bench/step_guard.va`): 5 ps up to the first edge and from 60 ps before each cycle's
leading edge to 450 ps after it, and 50 ps between, with a breakpoint where each fine window
opens. The bound's windows sit at (k + ½) times its period, so the recovery deck's stimulus moved
0.3 ns earlier (en_cp at 0.7 ns, the first edge at 0.8 ns) and its times since the enable stay
the same. The recovery decks' time points fell from 14,750 to 6,380 and their iterations by 46 %,
the limit decks' by 21 %, as a 0.8 ns cycle leaves only 290 ps at the coarse step. Against the
5 ps runs at ff and −40 °C, no recovery charge moved by more than 0.11 % and no pulse width by
more than 0.03 %.

**KLU in the ring decks.** With `.options klu` the curve deck's operating point took 228 Newton
iterations instead of 1,474 and the search deck's 479 instead of 2,044, with the same transient
iterations, and the curve's factoring and solving took 2.6 s instead of 4.5 s (ff/−40 °C). The
curve's counts moved by at most 2 ppm and the search's one-period counts by at most 82 ppm. The
pump decks gained nothing from it (their operating points took more iterations) and keep the
sparse solver.

**Tried and left out.** The entries below were measured and not kept.

- Counting the search on the ring's own output from its second crossing, one period in a window
  of 2.3 periods at 2.3 GHz · 1.05^b instead of 3.3, cut the search's time points by 23 %. It also
  starts the count about half a period earlier after each band change, and band 3 then read
  0.27 % (ff/−40 °C) and 0.62 % (ss/125 °C) slower than with the clk count, while a copy with a
  0.5 ns wait read within 60 ppm of it. The bank has not settled in band 3 by then, so the
  search keeps its clk count and windows.
- Holding the prescaler in reset behind its running divide-by-2 left the search's iterations the
  same (21,137 against 21,285), so the ring keeps its whole running load.
- `abstol=1e-10` or `vntol=1e-5` saved 1 % of the curve's iterations.

**Parameters and figures.** `params.txt` moved as follows at the three points of
`bench/model_cases.sh`: vctrl_min and vctrl_max by at most 16 µV, the recovery shares by at most
8.4 × 10⁻⁴ (the second pair at code 0 at ff and −40 °C, still 1 % from settled) and mostly by
about 10⁻⁴, and the search's band frequencies by at most 82 ppm (KLU), with the curves within
2 ppm. The model bench's figures before (a63f0ba, the signoff runs above, and at tt the model
alone on that commit's `tests/cases/params_tt.txt`) and after (b8101ce) are listed below (model
from transistor decks).

| point     | bw_mhz         | pm_deg        | cold_lock_us  | relock_us     | spread_pct      | wander_ppm |
|-----------|----------------|---------------|---------------|---------------|-----------------|------------|
| tt/25 °C  | 3.808 → 3.808  | 63.26 → 63.26 | 1.683 → 1.683 | 0.683 → 0.683 | 0.5028 → 0.5028 | 967 → 967  |
| ss/125 °C | 4.598 → 4.598  | 62.89 → 62.89 | 1.903 → 1.906 | 0.911 → 0.911 | 0.5025 → 0.5025 | 919 → 919  |
| ff/−40 °C | 4.280 → 4.280  | 59.88 → 59.88 | 1.595 → 1.595 | 0.577 → 0.577 | 0.5035 → 0.5035 | 1136 → 1136 |

The cold lock at ss and 125 °C moved with the band table alone (the new table in the old
parameters gives 1.906 µs, the new limits or recovery shares alone 1.903 µs). Bands 14 and 15
moved by 55 and 58 ppm, and the worst case's start phase moved from 1.6875 to 1.625 ring cycles
at the same midway target of 305.3022 MHz. The six other points (each corner at its two other
temperatures) ran at b8101ce with every model row met and each figure inside the README's
ranges from CI's run of 9dd6fde at their rounding, in 153 to 192 CPU-s of decks a point.

On the pump with its repaired replica amplifier (section 27), the same three points gave the
figures below, before from the parameter files that the old decks measured on that pump (model
alone on `tests/cases/params_C.txt` of commit 7047781) and after from `bash bench/model_cases.sh`
at commit a6b5c2d, which merges it (model from transistor decks). No figure moved. The limits
moved by at most 15 µV, the recovery shares by at most 7.5 × 10⁻⁴, the search by at most 82 ppm
and the curves by at most 2 ppm, and `make logic` ran its 26 cases on the new files with no
failure.

| point     | bw_mhz | pm_deg | cold_lock_us | relock_us | spread_pct | wander_ppm | decks' CPU, s |
|-----------|--------|--------|--------------|-----------|------------|------------|---------------|
| tt/25 °C  | 3.776  | 63.24  | 1.683        | 0.680     | 0.5028     | 966        | 178.5         |
| ss/125 °C | 4.543  | 62.97  | 1.906        | 0.914     | 0.5025     | 910        | 143.2         |
| ff/−40 °C | 4.238  | 59.78  | 1.598        | 0.581     | 0.5035     | 1128       | 187.5         |

**What remains.** From the iteration counts and the before run's CPU shares, the changes save
about 19 % of a model bench point, about 11 CPU-minutes of CI's model bench and its fault
together, which leaves them near 48 CPU-minutes against the budget's 26. The ring decks' step
and their real loads and controls, and the pump deck's step bound, set most of the rest.

## 29. Single-clock fo latches in the prescaler's output stage

The prescaler's output stage is now the published pair of single-clock fo latches on h
(«A 4 GHz Dual Modulus Divider-by 32/33 Prescaler in 0.35 µm CMOS Technology», sections 2 and 3)
in place of the two clocked inverters on h and hbb, and the hbb inverter is gone. The n latch
drives A onto o while h is high and the p latch drives B while h is low. A single-input latch
is off in its holding phase only if its input then sits at its off level, so that input must be
a dynamic node, and at the edge of h the latch pulls o the wrong way until the node has
evaluated, which was the glitch of section 2. Each latch's gates are therefore split. The data
gate comes from a node that holds through the latch's own phase (la, a single-clock p latch of
xa, and bb), next to o. The phase gate sits at the rail: h, and ya (BLA's dynamic node) for the n
latch's pull-up or zb = NOR(h, b) for the p latch's pull-down, which leave their off level one
stage after the edge of h. A fall of o thus comes one stage after a rise of h or two after a fall
of h, five stages after clk in both loops of the 4/5 stage, as before. The entries below are the
failures met on the way.

**Time step too small at −40 °C.** The first version (commit 8b9eb25, Nzbn1 one fin) divided
right at every point that ran, but the presc bench's low-frequency runs at −40 °C stopped on
"Timestep too small" with ngspice naming node "in", the buffer's input (`signoff sim
signoff/kayspreadsynth.toml presc --corner C --at temp=-40`, schematic). The deck's retry with a
smaller step passed at tt and ss, but the sign-off voids a run for any abort. At ff all three
tries at 3.5 GHz stopped, so the bench printed fmin_ghz = 5 and failed presc_low. The step at
the stop was 1e-23 s, so the Newton iteration failed there rather than the truncation error.
Each corner stopped at the same delay after the clock source's edge at 3.5 and 2.5 GHz (62.3 ps
at tt, 75.8 ps at ss, 52.7 ps at ff), at a rise of h where o rises from B = 0 to A = 1, with zb
and ya falling together and om4 charging with o through Non3. A copy of the bench's deck with
only the 3.5 and 2.5 GHz points, no retry, and the step bound divided by 1, 1.13, 0.83 and 0.71
counted the stops given below (eight runs a corner, −40 °C, schematic).

| stage | tt | ss | ff |
|---|---|---|---|
| two clocked inverters on h and hbb (commit d7e278b) | 1 | 0 | 0 |
| fo latches, Nzbn1 one fin (commit 8b9eb25) | 7 | 3 | 4 |
| as above, the gates of the data-gated stacks swapped | 5 | 6 | 7 |
| as above, an idle inverter on h as the old hbb load | 0 | not run | not run |
| fo latches, Nzbn1 two fins (commit 1d2b17a) | 0 | 0 | 0 |

An idle inverter on h, which only moves the stage's timing by its load, removed the stops at tt,
so the stops follow the timing of that edge, not a fault of the circuit. Nzbn1 now has two fins,
which clears zb sooner after a rise of h, to shorten the time in which the p latch's pull-down
and the n latch's pull-up can both conduct (that overlap was not measured). With four other step bounds (divided by 0.93, 1.05, 0.77 and 1.25) the
same deck stopped once in eight runs at tt, at 3.5 GHz, as the two-phase stage did in the first
set. The cause inside ngspice was not found.

The table below gives the presc bench's figures for the stage of commit 1d2b17a at every corner
at −40 and 125 °C (`signoff sim signoff/kayspreadsynth.toml presc --corner C --at temp=T`,
schematic), with no stop in any run. Every point divided right by 16 and by 17 from 2.5 to 9 GHz
and by 2 at 10 GHz. The power is the prescaler's own at 5 GHz. The two-phase stage read 0.0133 to
0.0142 mW at tt, 0.0112 to 0.0119 mW at ss and 0.0160 to 0.0171 mW at ff in the same bench
(commit c72b8dd), so the power is unchanged to within the last digit.

| corner, temperature | fmax_ghz | fmin_ghz | div2_fmax_ghz | power_mw | mc window, cycles | analysis, s |
|---|---|---|---|---|---|---|
| tt, −40 °C | 9 | 2.5 | 10 | 0.01330 | 5.763 to 7.750 | 123.1 |
| tt, 125 °C | 9 | 2.5 | 10 | 0.01425 | 5.719 to 7.706 | 114.5 |
| ss, −40 °C | 9 | 2.5 | 10 | 0.01117 | 5.695 to 7.679 | 103.9 |
| ss, 125 °C | 9 | 2.5 | 10 | 0.01194 | 5.637 to 7.622 | 105.1 |
| ff, −40 °C | 9 | 2.5 | 10 | 0.01600 | 5.809 to 7.798 | 124.8 |
| ff, 125 °C | 9 | 2.5 | 10 | 0.01721 | 5.775 to 7.764 | 127.8 |

The release bench gave no wrong phase with mc low or high, no unmeasured phase and no short run
at every corner at −40 and 125 °C (`signoff sim bench/blocks.toml presc_release --corner C --at
temp=T`, as `make presc-release` runs it, commit 1d2b17a, schematic). The table below gives its
times, with those of the two-phase stage from section 1 of the README (commit c0dda8f). Each
point took 489 to 547 s of wall time with one other run beside it.

| corner | release to the first div edge, ps | least time from the internal release to a rise of h, ps | two-phase stage, ps |
|---|---|---|---|
| tt | 279.3 to 671.1 (−40 °C), 295.6 to 687.4 (125 °C) | 178.1, 176.0 | 274.8 to 682.0, 176.0 |
| ss | 295.8 to 687.5 (−40 °C), 316.7 to 708.5 (125 °C) | 166.5, 165.8 | 290.0 to 701.8, 165.8 |
| ff | 262.1 to 653.7 (−40 °C), 275.1 to 666.8 (125 °C) | 176.5, 178.9 | 258.5 to 662.4, 176.8 |

The ring bench at tt and −40 °C, where the prescaler loads the buffer, gave 2.964 to 8.107 GHz
over the bands, a least overlap of 0.515 and band steps of 5.71 to 6.14 %, and every ring row was
met (`signoff sim signoff/kayspreadsynth.toml ring --corner tt --at temp=-40`, commit 148ad60,
which differs from 1d2b17a in the driver and pump and in comments, schematic). The driver bench,
whose buffer drives the running prescaler, met its rows at the same point with 13.8 ps edges.

## 30. Precharge tap buffer into the real filter

The bias bench of the sign-off (`bench/bias_run.py`) drives the bias block, detector, pump and
filter as `analog/pll.sp` wires them, with the detector off and the filter precharging, as in
the sequence's precharge step. The tap steps every 150 ns through 132 codes: 127 to 0 and back
to 127, then 1, 126, 2, 125 and on to 63, 64 and 63, then 0, 127 and 0 with the pump disabled as
in standby. The steps so visit every code, take every size from 1 to 127 LSB in both directions
within one LSB, and end on the carry through every bit both ways. Each step's settling time to
half an LSB is read on C1's own node and on vpre, against the mean of the hold's last 10 ns,
and the tap line comes from the same holds. The entries below are the failures met on the way.

**Class A pull-down.** The buffer's pull-down was a 300 µA copy of the tail bias, so a falling
step slewed C1 at 300 µA. At ss/125 °C every falling step of 36 LSB or more took over 100 ns,
those of 94 LSB or more did not settle within the 150 ns hold, and vpre at code 0 was still
40 mV above its tap at the end of it. Rising steps took up to 95.3 ns. At ff/−40 °C the falling full-scale step took 101.8 ns and C1 overshot by
6.0 LSB. The pull-down is now driven by subtraction: a 32 µA source (`Nw0`) less twice a 1/22
copy of the pull-up current (`Nq`, `Nqd`, `Nqm`) feeds a diode (`Nwd`) whose 50-fold copy
(`Nmn`) pulls vpre down. Idle, the two sides balance near the old 300 µA, so x still sits at da
and the input pair carries no systematic offset, and on a falling step the pull-up turns off and
the pull-down rises to about 1.6 mA. Cutting the source to 24 µA (1.2 mA peak) left a larger
overshoot after the slew, 1.60 LSB on C1 at ss/−40 °C, so it stays at 32 µA.

**Glitch on the carry.** With the faster output stage the step from 63 to 64 and back kicked
vpre by 4.3 LSB about 1.5 ns after the code edge and C1 by 1.0 LSB at ff/−40 °C, while the steps
from 63 to 62 and back moved vpre by 0.12 LSB. The glitch comes from the ladder, whose legs do
not switch together, and the loop, with a phase margin of 79 to 84° and a crossover of 34 to
121 MHz (ss/125 °C and ff/−40 °C, code 127), followed it. A 12 fF capacitor across Rf (`Cf`,
5.2 ns with Rf at tt) filters it. Cf of 5, 10 and 15 fF left C1 overshooting by 0.61, 0.38 and
0.24 LSB at ff/−40 °C, and 10 fF left 0.52 LSB after the falling full-scale step at ss/−40 °C.
Each added fF slowed the rising full-scale step at ss/125 °C by about 0.8 ns.

**Switch-limited rise at ss.** The rising full-scale step at ss/125 °C takes 105.1 ns on C1,
against 100 ns. C1 charges through its precharge switch (`analog/lpf.sp`), whose nfet is nearly
off at the top of the range, and a source stepped ideally onto vpre takes as long as the table
below gives on C1 to half an LSB with the real filter and idle pump (ngspice on the filter and
pump alone, commit d7e278b, transistors). No buffer that holds vpre at its tap can beat that
column. On a scratch copy of the filter with the C1 switch's pfet at 160 fins rather than 80, a
short deck of the same blocks (steps 127 to 0, 0 to 127, 127 to 63 and the carries) took the
rising full-scale step at ss/125 °C in 59.3 ns, against 103.4 ns in the same deck with the
filter as it is, with 0.48 LSB of overshoot on C1. The wider switch adds leakage and charge on
C1 and moves the model's precharge, so it is left to the filter, and the step stays unmet.

| point | rising full-scale, ns | falling full-scale, ns |
|---|---|---|
| tt, 25 °C | 56.6 | 45.6 |
| ss, −40 °C | 89.8 | 68.0 |
| ss, 125 °C | 98.6 | 75.1 |
| ff, −40 °C | 31.2 | 27.2 |
| ff, 125 °C, 0.665 V | 39.8 | 33.3 |

**vpre passes its tap while slewing.** vpre leads C1 by the switch's drop, so on a large step it
passes the new tap by up to 12 LSB at ff/−40 °C and comes back as C1 arrives. That is the drop of
1.6 mA across about 50 Ω and not ringing, so the overshoot row reads C1, and vpre's is printed
beside it.

**Tap line from operating points.** The first version of the bench read the tap line from an
operating point at each code. Every one of them needed gmin stepping, which took 112 CPU-seconds
at ss/125 °C, and the solver's notes on stderr split the printed lines in the log. The holds'
last 10 ns now give the tap line. A code visited twice reads within 0.012 LSB of itself, and the
last 10 ns of a hold lie within 0.044 LSB of the 10 ns before (`revisit_lsb`, `end_drift_lsb`).
A maximum step of 0.5 ns gave settling times within 0.1 ns of 0.2 ns at a third of the cost, and
1 ns within 0.1 ns of 0.5 ns at 15 % less, so the bench steps at up to 1 ns.

The table below gives the bench's figures after the repair, on transistors (`signoff sim
signoff/kayspreadsynth.toml bias --corner C --at temp=T`, and `--at vdd=0.665` for the
crossing, commit 9521afc, which holds the pump's repair from the main line). Commit ab5f53e,
without it, gave the same figures within 0.01 ns, 0.001 LSB and 0.3 µW. Every
point's worst step is the rising full-scale step from 0 to 127. The CPU time is ngspice's, on a
machine shared with other runs.

| point | C1 settles, ns | rising, falling, ns | vpre settles, ns | C1 overshoot, LSB | power, mW | tap error, mV | CPU, s |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 58.6 | 58.6, 44.3 | 47.8 | 0.16 | 0.255 | 0.69 | 42.4 |
| tt, 125 °C | 63.8 | 63.8, 53.6 | 48.8 | 0.08 | 0.309 | 0.31 | 43.4 |
| ss, −40 °C | 96.9 | 96.9, 69.1 | 75.0 | 0.32 | 0.180 | 0.61 | 48.8 |
| ss, 125 °C | 105.1 | 105.1, 81.6 | 76.2 | 0.02 | 0.221 | 0.22 | 52.9 |
| ff, −40 °C | 34.2 | 34.2, 28.3 | 28.5 | 0.32 | 0.371 | 0.75 | 43.5 |
| ff, 125 °C | 36.9 | 36.9, 33.7 | 29.9 | 0.23 | 0.443 | 0.44 | 43.1 |
| ff, 125 °C, 0.665 V | 41.8 | 41.8, 35.3 | 33.5 | 0.18 | 0.342 | 0.19 | 40.6 |

Before the repair the same bench gave, at ss/125 °C, 95.3 ns for the worst rising step and no
settling within the hold for falling steps of 94 LSB or more, and at ff/−40 °C 101.8 ns for the
falling full-scale step with 6.0 LSB of overshoot on C1 (`python3 bench/bias_run.py --corner C`
on a copy of commit d7e278b with the bench added, transistors). The tap error at ff/−40 °C rose
from 0.51 to 0.75 mV, within half an LSB (1.24 mV there), and the block's power from 0.360 to
0.371 mW there and from 0.208 to 0.221 mW at ss/125 °C.

The model bench reads the bias taps and C1's precharge through the characterisation, so it was
run before and after the repair (`signoff sim signoff/kayspreadsynth.toml model --corner C --at
temp=T`, before on a copy of commit d7e278b and after at commit 9043981, model from transistor
decks). The taps moved by up to 0.40 mV and the precharge switches' fitted resistances by up
to 0.02 %, and every row stays met. In the precharge deck, 73.3 ns after a start 0.1 V below
tap 64 at ss/125 °C, C1 was 0.71 mV from its tap before and −0.10 mV after, and vctrl 2.39 mV
before and 1.78 mV after. `bench/model_cases.sh` at commit 9043981 repeated the after
column, and `make logic` ran its 26 cases on the new parameter files with no failure. After
the driver's repair came in from the main line, `bench/model_cases.sh` at commit b2f2b54 gave
the same rows but relock 0.680 µs and wander 972 ppm at tt, and cold lock 1.907 µs and relock
0.923 µs at ss, and `make logic` again ran its 26 cases with no failure. With the pump's
repair from the main line as well (commit 9521afc), it gave bw_mhz 3.774, 4.542 and 4.240,
pm_deg 63.23, 62.97 and 59.78, cold_lock_us 1.683, 1.910 and 1.598, relock_us 0.683, 0.927 and
0.581, and wander_ppm 966, 910 and 1,128 at tt/25 °C, ss/125 °C and ff/−40 °C, with the spread
unchanged, and `make logic` ran its 26 cases with no failure. After the cheaper characterisation
came in from the main line, `bench/model_cases.sh` at commit 49e1164 gave the same figures but
4.541 MHz at ss, and `make logic` ran its 26 cases with no failure. With the prescaler's fo
latches as well (commit b2d6034) it gave bw_mhz 3.774, 4.541 and 4.235, pm_deg 63.23, 62.97
and 59.78, cold_lock_us 1.680, 1.910 and 1.598, relock_us 0.689, 0.930 and 0.581, and
wander_ppm 966, 910 and 1,127 at tt/25 °C, ss/125 °C and ff/−40 °C, and `make logic` ran its
26 cases with no failure.

| point | figure | before | after |
|---|---|---|---|
| tt, 25 °C | bw_mhz, pm_deg | 3.808, 63.26 | 3.806, 63.26 |
| | cold_lock_us, relock_us | 1.683, 0.683 | 1.683, 0.687 |
| | spread_pct, wander_ppm | 0.5028, 967 | 0.5028, 967 |
| ss, 125 °C | bw_mhz, pm_deg | 4.598, 62.89 | 4.596, 62.89 |
| | cold_lock_us, relock_us | 1.903, 0.911 | 1.906, 0.914 |
| | spread_pct, wander_ppm | 0.5025, 919 | 0.5025, 919 |
| ff, −40 °C | bw_mhz, pm_deg | 4.280, 59.88 | 4.281, 59.89 |
| | cold_lock_us, relock_us | 1.595, 0.577 | 1.595, 0.577 |
| | spread_pct, wander_ppm | 0.5035, 1,136 | 0.5035, 1,137 |

The pump bench at tt/−40 °C (`signoff sim ... pump --corner tt --at temp=-40`, the same two
commits, transistors) gave `sign_errors = 0` of 24 comparisons both times, a worst pulse
mismatch of 1.681 % before and after, a pulse settling figure of 0.557 % before and 0.469 %
after, and vctrl 0.3515 and 0.3516 V at the release of its 0.35 V point. The main line's
pump bench, after the pump's repair, gave `sign_errors = 0`, a pulse mismatch of 0.566 %, an
offset_pct of 120.4 % and a spur of −103.4 dBc there with the new buffer (commit 062922b).
## 31. Prescaler bench behind the ring's edges, with seeds

The prescaler bench (`bench/presc_run.py`) is a command with four parts at each corner and
temperature. It first runs the prescaler behind the ring itself (`bench/presc_ring.sp`): the ring
at vctrl 0.35 V in the band that one 3.5 ns run in band 8 puts nearest 5 GHz, the buffer, the
prescaler with mc toggled 400 ps after each div rise and the driver into 20 fF, every control
from a kit INVx1 cell. That run checks four div cycles (17, 16, 17, 16) and prints the ring's
edges, levels and duty. The sweep of `bench/presc.sp` then drives the buffer from the shared ring
source (`bench/ring_source.inc`, the ring's tabulated edges, levels, duty and output resistance
at the corner and temperature) from 3.0 to 7.0 GHz, with the real driver as the buffer's other
load. The same circuit then runs five times at 3.5 and 6.5 GHz, each time with a threshold offset
from a seeded Gaussian of 20 mV sigma on every transistor of the prescaler and the buffer, and
last with a copy of the netlist whose hbb inverter has half its fins and 0.3 fF more on hbb, at
3.5 and 6.5 GHz. The entries below are the failures met on the way (transistors, `signoff sim
signoff/kayspreadsynth.toml presc`). The first four were met with the bench's earlier source, an
ideal pulse through 100 Ω with 15 ps edges, and are kept as they were recorded then.

Every point met the three prescaler rows, as the table below gives (`signoff sim
signoff/kayspreadsynth.toml presc --corner C --at temp=T`, commit 2ca2c70, transistors). The ring
ran at vctrl 0.35 V in a band near 5 GHz, and its edges there lay within 0.005 of a period of
`bench/ring_source.inc`'s at every point. Every sweep point from 3.0 to 7.0 GHz divided right, so
fmax_ghz and fmin_ghz are the sweep's ends, and the divide-by-2 also ran at 10 GHz.

| point | ring, GHz (band) | ring_errors | fmax_ghz | fmin_ghz | mm_errors (worst seed) | hbb_slow_errors | CPU, s |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 5.107 (8) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 0 | 398.3 |
| tt, 125 °C | 5.003 (10) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 0 | 383.9 |
| ss, −40 °C | 4.897 (9) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 0 | 398.1 |
| ss, 125 °C | 4.766 (11) | 0 | 7 | 3 | 0 (3, 6.5 GHz) | 0 | 353.2 |
| ff, −40 °C | 4.992 (7) | 0 | 7 | 3 | 0 (3, 6.5 GHz) | 0 | 456.5 |
| ff, 125 °C | 4.980 (9) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 0 | 420.5 |

The worst seeded period error was 0.037 clk cycles (ss/125 °C), against the 0.2 cycles that
count as wrong. The mc window ran from 5.67 to 5.82 cycles after div to 7.66 to 7.82 cycles, and
the prescaler drew 0.0112 to 0.0171 mW at 5 GHz. The CPU column is the bench's own count of its
ngspice runs, taken two points at a time on a machine with six to eight other simulations
beside them (load 7 to 10 on 8 cores). Of the 2,410 CPU-s in all (40.2 CPU-minutes, against the
24 of the plan), the ring-driven runs took 309 s, the sweeps 720 s, the seeded runs 1,152 s
and the slowed-hbb runs 229 s. At ff/−40 °C three seeded runs were repeated at a smaller step
(below).

**Offset of the wrong sign.** BSIM-CMG's instance parameter DELVTRAND lowers the threshold
magnitude of both device types by its value. A DC sweep of one nmos_lvt and one pmos_lvt (one
fin, 50 mV drain, tt/25 °C) put DELVTRAND = +20 mV exactly 20.0 mV lower in gate voltage at 0.1,
0.3 and 1 µA. The script writes the negative of each threshold offset, and its test drives each
shifted device 20 mV harder and requires the current of its unshifted twin.

**Figures printed twice.** The first seeded run stopped with `div_rise1 printed 2 times`, the
failure of section 19 again. The measures now go into `m_rise` vectors and only the echo carries
the printed name.

**Operating point with KLU.** At tt/−40 °C, seed 6 at 3.5 GHz failed its operating point: gmin
stepping, source stepping and the transient operating point all failed with KLU, while the sparse
solver found it. Raising the iteration limits did not help. The seeded runs now set `optran 1 1 1
1p 1n 0`, which keeps both stepping methods first and then ramps the supplies over 1 ns in 1 ps
steps. That run's operating point then took 1.2 CPU-s with KLU.

**Trap ringing on the buffer's input.** The same run then stopped at 11.22 ns with a time step too
small (1.8e-23 s, an eighth of the minimum step) at node `in`. After each clk edge `in`
alternated by ±0.1 mV about the rail at each step, the trapezoidal rule ringing on the 100 Ω
source into the buffer's gate, and Newton then failed at that node. A 17 % smaller maximum step
stopped at 18.9 ns instead, and the sparse solver at 21.2 ns. Damped trap moved the failure
around without removing it: `option xmu=0.49` finished this run but stopped ss/−40 °C, seed 6 at
3.5 GHz, at 8.12 ns, where `in` still rang by ±13 µV, xmu = 0.45 stopped that run at 6.96 ns,
and xmu = 0.4 finished it but stopped the tt/−40 °C run at 8.10 ns. Plain trap also stopped
ff/−40 °C, seed 6 at 3.5 GHz, at 6.97 ns. Gear finished both seed-6 runs at −40 °C. The seeded
runs now integrate with gear, which takes 28 to 31 % more time points at 3.5 GHz and the same
number at 6.5 GHz, where the maximum step sets them, and moved seed 2's div edges at tt/−40 °C by
at most 1.3 ps. The bench runs five seeds instead of six to stay within its CPU budget. The sweep
of `bench/presc.sp` keeps trap. With the step cap below, the maximum step now also sets the seeded
runs' steps at 3.5 GHz, and gear's cost there was not measured again.

**Time step too small with the ring's edges.** With the ring's slower edges the sweep stopped at
3.5 GHz, tt/−40 °C, on a time step too small at node `ring` in all three tries (at 47 to 52 ps
into the run, the step 1.2e-23 to 1.8e-23 s), the runs from 5 to 10 GHz finishing. The old rule
below 5 GHz, a cap of 20.3 steps a period with chgtol at 0.1 fC, also stopped with chgtol at its
default, with 40.3 steps a period, with gear, without KLU, without the source's 5 fF and with the
source's low level at 0 V. The same run with 5 % edges finished, so the slow input edge into the
buffer was the trigger. The fast runs' cap, the largest step under 3.27 ps kept 0.3 steps off a
whole fraction of the period, finished 3.5 and 3.0 GHz in 21.0 and 21.6 CPU-s. A 4 ps cap
finished them in 19.9 and 28.3 s, and a 5 ps cap stopped twice before its retries finished. The
deck now takes the 3.27 ps cap at every frequency. These trials ran copies of the sweep deck at
commit 066386d, whose own ring-like source (100 Ω, 5 fF) was later replaced by the shared one.

**mc never alternated behind the ring.** The first ring-driven run at tt/25 °C counted 17 ring
cycles in every div cycle and printed `ring_errors = 2`. XSPICE's d_tff adds its rise and fall
delays (1 ns by default) to clk_delay, so mc changed 1.42 ns, 7.3 ring cycles, after each div
rise, past the point where the 4/5 stage samples it for that cycle. With both delays at 1 ps mc
follows 400 ps after div, two ring cycles, and every point counts 17, 16, 17, 16.

**No ring period in band 8 at ss/125 °C.** The band-8 run measured four ring periods from 2 ns
in a 3 ns run. At ss/125 °C band 8 runs near 4 GHz, so the fourth rise fell past the end and the
bench stopped. The run is now 3.5 ns long and measures three periods. The bench stops with a
message naming the band-8 run when it still finds none.

**hbb delay below the step.** The two-phase stage's hbb inverter at half its fins gave 1.45 to
1.64 times the nominal delay in the bench at ss/125 °C and tt/−40 °C, so a capacitor is added
on hbb as well. The bench's 3.27 ps step cannot resolve a delay of 2 to 6 ps, however: the
sweep's reading at 5 GHz moved from 3.57 to 2.35 ps at tt/−40 °C between the bench's first
source and the shared one, built from the same ring figures, and at 6.5 GHz it placed hbb's rise
0.75 ps before the fall of h. The bench therefore prints its ratio (`hbb_slow_ratio`) without
holding it. The delay was taken instead from 1.6 ns runs of the sweep's circuit at 5 GHz with a
0.1 ps maximum step, the mean of the rising and falling delays from h to hbb at vdd/2 after 1 ns
(a script outside the tree, on the netlists of commit 791572b with the copy that
`slowed_netlist` writes). With 0.25 fF the ratio was 1.99 at tt/−40 °C, so the added load is
now 0.3 fF, which gives the delays below.

| point | nominal, ps | slowed, ps | ratio |
|---|---|---|---|
| tt, −40 °C | 3.42 | 7.25 | 2.12 |
| tt, 125 °C | 3.88 | 8.51 | 2.19 |
| ss, −40 °C | 4.41 | 9.37 | 2.12 |
| ss, 125 °C | 4.98 | 11.03 | 2.22 |
| ff, −40 °C | 2.72 | 5.71 | 2.10 |
| ff, 125 °C | 3.10 | 6.67 | 2.16 |

**Gear stopped at node ring at ff/−40 °C.** With the shared source, whose output resistance of
53.6 Ω meets the buffer's gate and one wire load at node ring, three of the ten seeded runs at
ff/−40 °C (seed 1 and seed 3 at 6.5 GHz, seed 5 at 3.5 GHz) stopped on a time step too small
there, the first 185 ps into the run. The first of them finished with trap at the same step and
with gear at 0.83 of it. A seeded or slowed-hbb run that stops so is now repeated at 0.83 of the
maximum step, up to three tries, as the sweep repeats its own runs, and the log names every
repeat. The CPU time of the stopped tries is counted in the bench's figures.

**Slowed hbb removed with the fo latches.** The slowed-hbb case was kept only while the two-phase
output stage remained. The single-clock fo latches of section 29 have no hbb inverter, so the case,
its figures (`hbb_slow_errors`, `hbb_slow_delay_ps`, `hbb_slow_ratio`, `cpu_s_hbb`) and the
sweep's h-to-hbb delay (`hbb_delay_ps`) were removed, and the bench now has three parts. The table
below gives its figures on the fo latches at every corner at −40 and 125 °C (`signoff sim
signoff/kayspreadsynth.toml presc --corner C --at temp=T`, commit 3aa0e91, transistors). Every
point met the three prescaler rows, every sweep point from 3.0 to 7.0 GHz divided right and the
divide-by-2 ran at 10 GHz. The CPU column gives the ring-driven run, the sweep and the seeded runs,
three points at a time with load 2 to 5 on 8 cores.

| point | ring, GHz (band) | ring_errors | fmax_ghz | fmin_ghz | mm_errors (worst seed) | mc window, cycles | power_mw | CPU, s |
|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | 5.107 (8) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 5.763 to 7.750 | 0.01328 | 62.3 / 125.6 / 202.7 |
| tt, 125 °C | 5.003 (10) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 5.718 to 7.705 | 0.01422 | 34.6 / 125.3 / 193.8 |
| ss, −40 °C | 4.897 (9) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 5.695 to 7.680 | 0.01119 | 49.5 / 130.2 / 215.6 |
| ss, 125 °C | 4.766 (11) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 5.637 to 7.622 | 0.01192 | 44.1 / 123.1 / 213.1 |
| ff, −40 °C | 4.992 (7) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 5.809 to 7.799 | 0.01598 | 79.6 / 184.8 / 229.3 |
| ff, 125 °C | 4.980 (9) | 0 | 7 | 3 | 0 (5, 6.5 GHz) | 5.776 to 7.764 | 0.01718 | 52.9 / 127.3 / 199.1 |

The worst seeded period error was 0.034 clk cycles (ss), and the bench took 2,393 CPU-s in all
(39.9 CPU-minutes): 323 s in the ring-driven runs, 816 s in the sweeps and 1,254 s in the seeded
runs. No sweep or ring-driven run stopped, so the stops of section 29 at −40 °C did not recur. At
ff/−40 °C two seeded runs (seed 3 at 6.5 GHz, seed 5 at 3.5 GHz) stopped on a time step too small
at node ring, 185 and 340 ps into the run and before the prescaler's release, and finished when
repeated at 0.83 of the maximum step, as the entry above describes for the two-phase stage.

## 32. Ring source's corner under the corner crossings

**Corner read from rspread.** `bench/ring_source.inc` picked its corner's waveform and output
resistance from `rspread` as the corners set it (0.8 ff, 1.0 tt, 1.2 ss). The crossings of the
passives run the ss transistors with R and C at 0.8 and the ff transistors with R and C at 1.2,
so the drv bench would have driven the ss buffer with the ff ring (53.6 Ω at −40 °C against
95.4 Ω) and the reverse.

**Fix.** The source tells its corner from the current of one nmos_lvt fin held at 0.7 V by a source
of its own inside the subcircuit. Only the model file and the temperature move that current, which
supply, passives and wire loads leave alone. `bench/process_sense.sp` reads it (`signoff sim
bench/blocks.toml process_sense --corner C --at temp=-40,25,125`, commit 6878714, one corner a run),
and the table below gives its figures. The source takes ss below 38 µA and ff above 48 µA, which
leaves at least 2.28 µA (6 %) to each corner's nearest reading from −40 to 125 °C. Each temperature
now holds one pulse for each corner, and the B sources pick one by `temper` and by the sensed
corner. A deck with the source alone at 125 °C and 0.665 V picked tt, ss and ff from the three model
files with `rspread` at 0.8 and at 1.2 alike.

| model file | −40 °C, µA | 25 °C, µA | 125 °C, µA |
|---|---|---|---|
| ss | 35.72 | 33.75 | 31.91 |
| tt | 45.31 | 42.84 | 40.33 |
| ff | 58.10 | 54.79 | 51.19 |

`make ring-source`'s nine ring_edges runs were made again at commit 7047781 (81 to 132 CPU-seconds a
point, transistors), and the writer gave the same values to the four digits that the include keeps.
Against section 25's figures of commit b351085, the drv bench behind the new source moved its edges
by at most 0.15 ps (the fall at ff and −40 °C, 11.1 to 10.95 ps), its duty by at most 0.13
percentage point and its power by less than 0.2 % (`signoff sim signoff/kayspreadsynth.toml drv`,
every corner at −40 and 125 °C, commit 447f823, transistors). The waveforms are the same, so the
moves most likely come from the time steps that the added nodes change.

**Passive crossings refused by signoff.** `signoff sim` refuses `--at rspread=` and `--at cspread=`
on the ring and drv benches ("the deck of bench ring never uses {cspread}, which this row or its
corners set"), because it looks for the parameter in the bench deck only. For drv that is right,
because the buffer, prescaler and driver hold no resistor or capacitor, so its crossing of the
passives is the corner itself. The ring's `analog/vco.sp` scales its 5 kΩ tail resistor and its two
5 fF enable capacitors with them, so the ring's own crossing of the passives cannot be run through
`signoff sim`. The in-lock run and the prescaler bench, both command benches, take both parameters
and run the ring on transistors.

**Limits of the source at a crossing.** At the crossing of fast and hot at low supply the source
gives the edges and duty that the ff ring has at 0.735 V, with its levels scaled to 0.665 V.
With `cwire` doubled the source keeps the ring's edges at 0.15 fF, although the net of the
ring's output carries the doubled load in the bench.

## 33. Step caps at the crossing of fast transistors and slow passives

**Failure.** The in-lock run at ff and −40 °C with R and C at 1.2 stopped in its characterisation:
the ring search deck (`bench/char_ring.sp`) aborted with "Timestep too small" at 3.93 ns on a
node of the buffer (`signoff sim signoff/kayspreadsynth.toml inlock --corner ff --at temp=-40 --at
rspread=1.2 --at cspread=1.2`, commit 4505014, transistors, 18 CPU-seconds). The deck, the pump
bench and the settling and in-lock runs picked their step cap from `rspread` (3 ps below 0.9,
else 4 ps, and 4 ps against 5 ps near the reference edges of the loop runs), so the ff transistors
stepped at the 4 ps that their sharper edges cannot take.

**Fix.** The step caps follow the model file that the header loads. `bench/loop_run.py` and
`bench/pump_run.py` read it from the header, and `bench/characterise.sh` and `bench/presc_run.py`
pass it to their decks as `fast_process` (the prescaler bench's ring deck `bench/presc_ring.sp` had
the same cap), each failing on a header with no model file of the kit. Every corner keeps its own
cap, so the sign-off's points are unchanged. The same crossing then ran to its end with 0 of 11
wrong counts, 0 of 12 wrong signs and 3.91 mW, the ring preset 130 ppm below the programmed ratio
and 22,749 steps (same command, commit e555601, transistors, 434 CPU-seconds). The crossing of ss
with R and C at 0.8 now steps at 4 ps, where it stepped at 3 ps before.

## 34. C1 precharge switch against the tap's settling

The rising full-scale tap step at ss/125 °C settled on C1 in 105.1 ns (section 30), because
C1 charges through its precharge gate (`Nc1n`, `Nc1p` in `analog/lpf.sp`), whose nfet is nearly
off at the top of the tap range. The gate's pfet is now 120 fins instead of 80, and the nfet
stays at 80 fins. The pchgb inverter was kept, since pchgb still rises within 49 ps (10 to 90 %)
at ss/125 °C onto its 132 fins of pfet gate, against 42 ps before.

**Overshoot with the wider gate.** A lower switch resistance lets C1 follow more of vpre's
excursion past its tap while the buffer slews, and more of the ladder's carry glitch. Three
scratch copies of the tree were run through the bias bench (`python3 bench/bias_run.py --corner C`,
transistors, not kept). With both devices at 160 fins the full-scale steps at ss/125 °C settled
within 78.6 ns, but C1 overshot by 1.61 LSB after the falling one. With the pfet alone at 160
fins the steps settled within 71.0 ns, with 0.49 LSB of overshoot at ss/125 °C and 0.50 LSB at
ff/−40 °C, on the limit. With the pfet at 120 fins they settled within 76.4 ns at ss/125 °C with
0.05 LSB, so 120 fins was kept.

The table below gives the bias bench's figures before (section 30, commit 9521afc, whose pfd,
cp, lpf, bias and bias bench files are those of commit 3293af4) and after (commit 02945f3), on
transistors (`signoff sim signoff/kayspreadsynth.toml bias --corner C --at temp=T`, and `--at
vdd=0.665` for the crossing). The CPU time is ngspice's, on a machine shared with other runs.

| point | C1 settles, ns | rising, falling, ns | vpre settles, ns | C1 overshoot, LSB | power, mW | tap error, mV | CPU, s |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 58.6 → 43.0 | 58.6, 44.3 → 41.7, 43.0 | 47.8 → 47.2 | 0.16 → 0.22 | 0.255 → 0.255 | 0.69 → 0.69 | 43.6 |
| tt, 125 °C | 63.8 → 49.7 | 63.8, 53.6 → 46.0, 49.7 | 48.8 → 48.0 | 0.08 → 0.13 | 0.309 → 0.309 | 0.31 → 0.31 | 49.6 |
| ss, −40 °C | 96.9 → 67.5 | 96.9, 69.1 → 67.5, 65.4 | 75.0 → 74.1 | 0.32 → 0.38 | 0.180 → 0.180 | 0.61 → 0.60 | 47.3 |
| ss, 125 °C | 105.1 → 76.4 | 105.1, 81.6 → 76.4, 75.6 | 76.2 → 75.0 | 0.02 → 0.05 | 0.221 → 0.221 | 0.22 → 0.21 | 44.5 |
| ff, −40 °C | 34.2 → 27.1 | 34.2, 28.3 → 24.7, 27.1 | 28.5 → 28.1 | 0.32 → 0.42 | 0.371 → 0.371 | 0.75 → 0.75 | 47.0 |
| ff, 125 °C | 36.9 → 31.0 | 36.9, 33.7 → 26.3, 31.0 | 29.9 → 29.3 | 0.23 → 0.31 | 0.443 → 0.443 | 0.44 → 0.44 | 42.5 |
| ff, 125 °C, 0.665 V | 41.8 → 32.3 | 41.8, 35.3 → 29.1, 32.3 | 33.5 → 32.9 | 0.18 → 0.25 | 0.342 → 0.342 | 0.19 → 0.19 | 50.3 |

Every point now meets the 100 ns and 0.5 LSB rows. The worst overshoot, 0.42 LSB at ff/−40 °C,
is the carry from 64 to 63 and back, which C1 now follows more closely. At ss the worst step is
the rising full-scale step, and elsewhere a falling step.

**Leakage in lock.** In lock the gate is off and vpre is held at the precharge tap, so the gate
leaks between vpre and C1 by their difference. A scratch DC deck of the filter alone (ngspice,
transistors, not kept) held vpre at taps 0, 64 and 127 and C1 and vctrl at the
tap plus an offset, with pchg low. The table below gives the worst current into C1 over the
three taps. An offset of 10 mV covers the start error of the release (±0.3 % at the steepest
gain is about 4 mV), and 100 mV stands for the drift after lock (`drift-after-lock` in
`signoff/pending`). The C2 gate (12 fins, unchanged) adds 0.40 nA at 10 mV and 19 nA at 100 mV.

| point | offset 0, nA | −10 mV, +10 mV, nA | −100 mV, +100 mV, nA |
|---|---|---|---|
| ss, 125 °C, before | −0.084 | +1.88, −2.70 | +50.5, −126.3 |
| ss, 125 °C, after | −0.082 | +2.86, −4.00 | +50.5, −189.4 |
| ff, 125 °C, before | −0.228 | +1.44, −2.44 | +64.1, −108.5 |
| ff, 125 °C, after | −0.225 | +2.27, −3.54 | +64.1, −162.6 |

The pump must return this current once a reference period, so the loop holds a static phase
offset of 360° times the leakage over the pump's current. Against the pump bench's code 0 down
current at ss/125 °C (28.51 µA, `signoff sim signoff/kayspreadsynth.toml pump --corner ss --at
temp=125`, commit 02945f3, transistors), 4.00 nA costs 0.050° (0.47 ps), against 0.034° (0.32
ps) before, and 189.4 nA costs 2.39° (22.1 ps), against 1.60° (14.8 ps). The returned charge
is a short pulse, whose first harmonic, 2 I times the filter's 73.6 Ω at 300 MHz, is a ripple of
0.59 µV at 10 mV (0.40 µV before) and 27.9 µV at 100 mV (18.6 µV before). With the bench's ring
gain of 2.207 GHz/V this is a spur of −113.3 dBc (−116.7 before) and −79.8 dBc (−83.3 before),
beside the pump's own −107.6 dBc from a 1.14 µV ripple. At ff/125 °C, with 48.15 µA (section 27)
and 2.3 GHz/V, the figures are 0.026° and −110.5 dBc at 10 mV and 1.22° and −77.2 dBc at 100 mV.
Every one of them is far inside the −35 dBc limit, so the wider gate was kept.

**Charge injection.** At pchg's fall the gate's channel and overlap charge splits between vpre,
which the buffer holds, and C1. A transient of the bias block, pump and filter (pump on,
detector off, pchg falling through a cell's 2 kΩ at 200 ns, ngspice, transistors, scratch deck,
not kept) gave the step on C1 from the 19 ns before the fall to 2 to 4 ns after it, listed below.
It moved by less than 1 µV over the following 100 ns, so the charge stays on C1. The largest
step, 18.1 µV (1.7 fC on 96 pF) at tap 127 and ff/125 °C, is 0.7 % of a tap LSB and moves the
ring by about 8 ppm, against the release's ±0.3 % start error.

| point | tap 0, µV | tap 64, µV | tap 127, µV |
|---|---|---|---|
| ss, 125 °C, before | −4.2 | −1.0 | +2.4 |
| ss, 125 °C, after | −2.2 | +2.0 | +7.5 |
| ff, 125 °C, before | −11.2 | −2.5 | +8.3 |
| ff, 125 °C, after | −7.2 | +4.9 | +18.1 |

**Other benches.** The pump bench at ss/125 °C gave nearly the same figures before and after:
`sign_errors = 0` of 24, pulse settling 0.982 and 0.859 %, pulse mismatch 1.970 and 1.972 %, DC
mismatch 0.761 %, trim ratio 2.172, `offset_pct` 88.95 %, ripple 1.140 µV and spur −107.55 dBc
(before on a scratch copy of commit 3293af4, after at commit 02945f3, transistors, 90.7 and
101.8 CPU-seconds).

The in-lock run at tt counted no wrong cycle of 11 and no wrong sign of 12 before and after,
with the preset 64 ppm below lock, a phase error of 56.75° at the first comparison and 31.71° at
the end, and 2.822 mW (`signoff sim signoff/kayspreadsynth.toml inlock --corner tt`, the same two
trees, transistors). It took 17,133 and 17,132 steps and 386 and 347 CPU-seconds for its
transient.

`bench/model_cases.sh` at commit 02945f3 gave the precharge switches' fitted resistance r_pchg1
as 58.1 Ω at tt/25 °C, 85.7 Ω at ss/125 °C and 39.4 Ω at ff/−40 °C, against 69.2, 101.7 and
46.8 Ω, and C1 0.22 mV and vctrl 1.90 mV from their tap at the end of the precharge deck at
ss/125 °C. Its decks took 183, 152 and 208 CPU-seconds. The table below gives its rows against
the run of commit b2d6034 (section 30), model from transistor decks. Only the relock at ss/125 °C
moved. `make logic` ran its 26 cases on the new parameter files with no failure and
`reset_unknowns = 0`.

| point | bw_mhz | pm_deg | cold_lock_us | relock_us | spread_pct | wander_ppm |
|---|---|---|---|---|---|---|
| tt, 25 °C | 3.774 → 3.774 | 63.23 → 63.23 | 1.680 → 1.680 | 0.689 → 0.689 | 0.5028 → 0.5028 | 966 → 966 |
| ss, 125 °C | 4.541 → 4.541 | 62.97 → 62.97 | 1.910 → 1.910 | 0.930 → 0.913 | 0.5025 → 0.5025 | 910 → 910 |
| ff, −40 °C | 4.235 → 4.235 | 59.78 → 59.78 | 1.598 → 1.598 | 0.581 → 0.581 | 0.5035 → 0.5035 | 1,127 → 1,127 |

## 35. Doubled wire loads

`make wires2x JOBS=4 NORMAL=...` reran every bench with cwire at 0.3 fF against CI's figures of
commit 8b4d7c8 (commit 4e233db, transistors, the blocks of 8b4d7c8). Three failures are open.

**Bias overshoot.** The bias bench's C1 overshoot rose from 0.22 to 0.87 LSB at tt, 0.38 to 0.52
LSB at ss and 0.42 to 1.37 LSB at ff, worst at ff/−40 °C, while the settling time moved by less
than 0.04 ns. The overshoot comes on the carry steps, where the ladder's legs switch at different
times (section 30). A wider glitch from the wire load on the legs' internal nodes is the likely
cause, which no run here has checked, and the Miller capacitor of section 30 was sized at
0.15 fF. Not mended yet.

**Pump decks at ss/−40 °C and tt.** The pump bench's pulse run at ss/−40 °C, and the
characterisation's pump deck in the loop bench at tt and ss, stopped with a time step too small.
In the deck at tt the stop came 6.22 ns into the run, at node en_bias, before any pulse. So the
pump rows lost one point, and the model and loop rows had no figure at 0.3 fF. Not mended yet.

**Rows that moved little.** The driver's rise lost 0.27 to 0.36 ps of margin and its fall 0.12 to
0.25 ps, the ring's top band fell by 4.3 to 4.7 MHz, the in-lock power rose by 0.009 mW at tt, and
the prescaler and in-lock rows did not move.
