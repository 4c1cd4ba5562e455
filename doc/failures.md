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
