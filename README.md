<!-- ---------------------------------------------------------------------------------------------
     README.md : kayspreadsynth overview, results and set-up
     --------------------------------------------------------------------------------------------- -->

# kayspreadsynth

kayspreadsynth is a 5 GHz spread-spectrum clock generator for the transmit clock of a serial-link
PHY, designed in ASAP7 FinFETs at 0.7 V ±5 % from −40 to 125 °C. It is a charge-pump PLL that
multiplies a 300 MHz reference by 16 + 2/3, with a 0.5 % down-spread triangle at 31.25 kHz from
a first-order accumulator. It is a pre-layout design on the kit's predictive models.

Its feedback divider carries the Extended True Single Phase Clock (E-TSPC) dual-modulus prescaler
of «A 4 GHz Dual Modulus Divider-by 32/33 Prescaler in 0.35 µm CMOS Technology» (sections 2 and 3),
brought to this process as a 16/17 divider at 0.7 V. A TSPC divide-by-2 clocks a half-rate 4/5
state machine whose single-clock n and p fo latches on h drive one shared output, followed by an asynchronous
TSPC divide-by-4.

```
 ref 300 MHz ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco (3-stage ring, 16 bands) ──► buf ──┬──► drv ──► clk_out
                  ▲             ▲ trim   ▲ pchg, vpre      ▲ band, cal, vcal                │
                  │ div         │ ibias  │                 │                                ▼
                  └──────────── presc (÷2 TSPC, E-TSPC 4/5 at clk/2, async TSPC ÷4) ◄── mc ─┐
                                  │ div ≈ 300 MHz        │ cnt = clk/2 ≈ 2.5 GHz             │
                                  ▼                      ▼                                   │
              bias (ibias, vpre, vcal) ◄── vsel, csel ── pll_ctrl (SystemVerilog) ────────────┘
```

## 1. Results

The figures below are the latest of each, from `signoff sim` runs of single benches on the
schematic (transistors, pre-layout, nothing is drawn) or from the C++ model with parameters that
its bench measures on transistors at the same corner and temperature. Each names its bench, and
the sign-off run in CI prints them all again. The open items are listed in `signoff/pending`.

Ring and prescaler rows, transistors (`ring` and `presc` benches at −40 and 125 °C, from the CI
sign-off run of commit 784329d on a clean clone, which repeated CI's figures of commits 63e0ff1,
d3a352c and 4ec7fd3). The
curve, ripple and power figures came from the ring bench of CI's run of 4ec7fd3, whose runs for them
now form `bench/ring_detail.sp` (`make ring-detail`, outside CI); that deck gave the same figures at
all six points (`signoff sim bench/blocks.toml ring_detail` at each point, as `make ring-detail`
runs it, at commit d1b6ec4):

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| ring lowest frequency, GHz | at most 4.6 | 2.60 to 2.96 | 2.51 to 2.85 | 2.59 to 2.92 | `ring` |
| ring highest frequency, GHz | at least 5.4 | 7.02 to 8.11 | 6.09 to 6.92 | 7.89 to 9.24 | `ring` |
| least band overlap | at least 0.25 | 0.51 | 0.63 | 0.36 | `ring` |
| band steps, % | plan: 5.8 to 6 | 5.47 to 6.15 | 4.54 to 5.52 | 6.14 to 7.82 | `ring` |
| chord between the vcal taps near 5 GHz, GHz/V | plan: at least 2.0 | 2.36 to 2.43 | 2.31 to 2.34 | 2.31 to 2.43 | `ring_detail` |
| local slope against the chord, 0.22 to 0.48 V | plan: 0.94 to 1.06 | 0.940 to 1.126 | 0.847 to 1.185 | 0.961 to 1.096 | `ring_detail` |
| curve off its chord at the lock points, mV | plan: 1.5 | 1.5 to 7.4 | 1.0 to 12.7 | 0.61 to 5.4 | `ring_detail` |
| frequency moved by en ripple through 2 kΩ, ppm | plan: 10 | 0.42 to 2.56 | 0.42 to 0.82 | 0.83 to 1.66 | `ring_detail` |
| vco power, mW | plan: 3 | 2.34 to 2.48 | 1.57 to 1.66 | 3.47 to 3.68 | `ring_detail` |
| prescaler highest input for 16 and 17, GHz | at least 6.5 | 7 (grid top) | 7 (grid top) | 7 (grid top) | `presc` |
| prescaler lowest input for 16 and 17, GHz | at most 3.5 | 3 (grid end) | 3 (grid end) | 3 (grid end) | `presc` |
| wrong div cycles over five seeds of 20 mV threshold offsets | 0 | 0 | 0 | 0 | `presc` |
| divide-by-2 highest input, GHz | the ring's top band | 10 (grid top) | 10 (grid top) | 10 (grid top) | `presc` |

The ring meets its rows with margin, but some of the plan's budgets are missed: the local slope
and the bow at 125 °C, where the ring's own frequency against current bends (the voltage-to-current
stage alone stays within 0.97 to 1.02), and the band steps across corners (the bank's steps are
even within a corner). The enable ripple now reads 0.4 to 2.6 ppm, near the reading's noise floor
of about 3 ppm (1 ps steps). The earlier 45 to 78 ppm at ff and ss/−40 °C came from 3 ns timing
windows. The ring bench times its bands stepping down with 0.7 ns after each band change, and the
old sweep's 4.7 to 7.1 % band steps at tt were partly a settling error (`doc/failures.md`,
section 9).

The prescaler rows come from the `presc` bench at commit 3aa0e91 (`signoff sim
signoff/kayspreadsynth.toml presc --corner C --at temp=T`, transistors), which replaced the earlier
deck driven by an ideal pulse through 100 Ω. It first runs the prescaler behind the ring itself,
with the buffer and the driver, in the band nearest 5 GHz (4.77 to 5.11 GHz), and every point
divides 17, 16, 17, 16. It then drives the buffer from the ring's edges, levels, duty and output
resistance at the same corner and temperature (`bench/ring_source.inc`) at 3.0, 3.5, 5.0, 6.5 and
7.0 GHz for both moduli, and the divide-by-2 alone at 10 GHz, and every point divides right. Five
fixed seeds of 20 mV threshold offsets (sigma) on every device of the buffer and prescaler, at 3.5
and 6.5 GHz and both moduli, give no wrong div cycle, with a worst period error of 0.034 clk cycles
against the 0.2 that counts as wrong. The mc window runs from 5.64 to 5.81 cycles after div to 7.62
to 7.80 cycles. A point takes 354 to 494 CPU-seconds on a machine shared with other runs, 40
CPU-minutes over the six points, of which the seeded runs take half.

Driver rows, transistors (`drv` bench at −40 and 125 °C, `signoff sim signoff/kayspreadsynth.toml
drv`, commit b351085). The buffer is driven by `bench/ring_source.inc`, which carries the ring's
edges, levels, duty and output resistance at the same corner and temperature (`make ring-source`,
from `bench/ring_edges.sp` at commit d392163). The buffer drives the running prescaler and the
driver, and the driver drives 20 fF. Each point takes 7 to 10 CPU-seconds.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| rise, 20 to 80 %, ps | at most 30 | 13.8 to 17.6 | 17.9 to 22.9 | 10.8 to 13.7 |
| fall, 80 to 20 %, ps | at most 30 | 13.9 to 16.4 | 17.8 to 21.0 | 11.1 to 13.1 |
| power, mW | at most 1.5 | 0.059 to 0.060 | 0.052 to 0.053 | 0.067 to 0.069 |
| duty at vdd/2, % | printed | 48.2 to 51.5 | 47.1 to 50.8 | 49.0 to 52.4 |
| swing, % of vdd | printed | 101.6 to 102.5 | 101.5 to 102.2 | 101.8 to 102.5 |

The 4/5 stage drives its shared output through a pair of single-clock fo latches on h, in place
of the earlier two-phase clocked inverters on h and its complement. Each latch takes its data from
a node that holds through its own phase (la or bb) and is turned off in the other phase by h and by
ya or zb at the rail. Every corner at −40 and 125 °C divides by 16 and 17 from 2.5 to 9 GHz and by 2
at 10 GHz, and the prescaler draws the same power at 5 GHz as before to the last digit, 0.0133 to
0.0143 mW at tt, 0.0112 to 0.0119 mW at ss and 0.0160 to 0.0172 mW at ff (`signoff sim
signoff/kayspreadsynth.toml presc --corner C --at temp=T`, commit 1d2b17a, transistors). A steady
output moves by at most 27 to 34 mV at 5 GHz, against 86 to 106 mV with the two-phase stage
(`doc/failures.md`, section 29).

The prescaler retimes its release to a fall of h inside the block, so the first div cycle counts
16 (17 with mc high) at every phase of the release. `make presc-release` sweeps the release over
one h period (48 phases for each level of mc, every boundary bisected to 0.5 ps) at every corner
at −40 and 125 °C. The table below gives its figures on transistors, after the retime with the
single-clock fo latches (commit 1d2b17a, `signoff sim bench/blocks.toml presc_release` at each
point) and before the retime (the prescaler of commit 42da832, whose first cycle counted 14, or 15 with mc
high, in a window 10 to 38 ps after a clk rise).

| figure | tt | ss | ff |
|---|---|---|---|
| phases whose first div cycle counts wrong, retimed | 0 | 0 | 0 |
| phases whose first div cycle counts wrong, before the retime | 2 | 2 to 3 | 1 |
| release to the first div edge, retimed, ps | 279.3 to 687.4 | 295.8 to 708.5 | 262.1 to 666.8 |
| least time from the internal release to the nearer rise of h, retimed, ps | 176.0 | 165.8 | 176.5 |
| prescaler power at 5 GHz, retimed, mW | 0.0133 to 0.0143 | 0.0112 to 0.0119 | 0.0160 to 0.0172 |

The retime costs about 4.5 % of the prescaler's power and puts the first div edge up to one h
period (about 400 ps) later, depending on the release's phase.

The model, loop and in-lock benches each run the characterisation's plain decks
(`bench/char_*.sp`, through `bench/characterise.sh`) at their own corner, and no bench reads
another's results. The decks give the ring's band search and band curves, with the ring driving
the buffer, a running prescaler and the driver and every control leaving a kit INVx1 cell, the
pump's currents from settled 300 ps pulses at every trim code with its start-up and limits, the
bias taps, the precharge of C1 and vctrl, and the prescaler's latency and mc window. The model and
loop benches run every deck. The in-lock bench runs the bias deck and the curve of the band
nearest lock, from which its preset comes.

Loop rows from the model (`model` bench, every corner at −40, 25 and 125 °C, from CI's run of
8b4d7c8 on a clean clone), with the worst case of each row over the target midway
between two bands, the count gate's phase, the tap error at ±½ LSB and 32 start phases over a whole
period of the prescaler's half-rate clock h (two ring cycles):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| closed-loop bandwidth after trim, MHz | 3.0 to 5.0 | 3.75 to 3.77 | 4.17 to 4.54 | 4.24 to 4.41 |
| phase margin, degrees | at least 55 | 63.2 | 63.0 to 63.4 | 59.8 to 60.0 |
| cold lock from enable to 100 ppm, µs | at most 2 | 1.68 to 1.73 | 1.76 to 1.91 | 1.58 to 1.60 |
| relock from standby to 100 ppm, µs | at most 1 | 0.68 to 0.74 | 0.75 to 0.91 | 0.57 to 0.58 |
| peak down-spread, % | 0.45 to 0.55 | 0.503 | 0.503 to 0.504 | 0.503 to 0.504 |
| one-cycle wander with the real divider, ppm | | 951 to 966 | 867 to 910 | 1,127 to 1,173 |

The cold-lock and relock rows are taken with a divider that ends each cycle at the programmed
mean ratio, which gives the loop's settling free of the modulator's quantisation. With the real
first-order divider the frequency error of one reference cycle wanders once settled, because the
accumulator's pattern near 2/3 beats at rates inside the loop bandwidth, so a one-cycle 100 ppm
window is never held. The model bench prints that wander as `wander_ppm`, the worst one-cycle
error over a triangle period with the real divider (last row of the table). The second-order modulator must bring it down (`mash-15-18` in
`signoff/pending`). Relock is the worst of three relocks, with no drift and with the ring scaled
by 0.90 and by 1.10 after standby entry and held past the next refresh.

`make model-r5 CORNER=c` characterises a corner at −40 and 125 °C and runs the model through a
switch to integer 16 and to integer 17 while locked and through a 1 ms temperature ramp after
lock, with the ring's curves and the other parameters blended in temperature (model, commit
1c71ac3). Every switch searched again and reached 100 ppm 1.556 to 1.840 µs after the write. The
ramps kept lock with at most 40 ppm of frequency error and no search, but drove vctrl to 0.58 to
0.64 V going up and 0.063 to 0.074 V going down, and the loop's bandwidth at the end of the ramp
was 3.185 MHz (ss, going up) and 5.144 MHz (ff, going down). That drift is open as
`drift-after-lock`.

Closed-loop rows in the two-run form. Both runs first run the characterisation's decks at their own
corner (`bench/characterise.sh`), and neither reuses another bench's results. `loop` is the
settling run with the model's comparison. The detector, pump, filter and bias are on transistors,
the ring and the dividers are behavioural, and the logic runs through d_cosim with every output
through a kit standard cell. The behavioural ring is a cubic through the five points of the
characterisation's curve deck for the band nearest 4.9875 GHz, in which the ring drives the buffer,
a running prescaler and the driver, and every control comes from a kit INVx1 cell. The run holds
the ratio at the spread's bottom (16.583) and presets the tap at or below 14 mV under that ratio's
lock voltage, so that at least 10 mV (about 4,000 ppm) remains at the release after the pump's
lift before it, with a 30° phase error. After 360
reference cycles it reads `ferr_ppm` over the 144 cycles before a 30° reference phase step. Once
the phase step's response has passed its peak, the ratio steps to 16.667 with spread off. The
model runs from the same state through the same register writes and steps
(`model/model_compare.cpp`). One measurement library in `model/` (`trace_measure.cpp`) reads the
transistor run's edges and the model's, and finds each step's peak phase deviation and its time from the step, with the deviation
averaged over the modulator's 12-cycle pattern and the peak set by a least-squares parabola
through the samples within 2 % of the top. `phase_step_pct` and `ratio_step_pct` are the
larger of the two errors, peak and time to peak, of each step. Spread with the triangle running is
left to the in-lock run and the model. `inlock` has every block on transistors for ten reference
cycles started in lock, its preset taken from the same ring decks. Both runs start the blocks through the TEST_EN and TEST_CAL registers, which give the
pump 23 ns before the release. The product's own sequence gives it 23 reference cycles (77 ns),
and that path was run on transistors at ss/125 °C through a CTRL write with the code overrides:
the first six comparisons, 33.5 to 58.7° late, each pumped 21 to 33 fC up, and every comparison
past 3° had the right sign (`doc/failures.md`, section 12, commit 0b818e5).

The settling run's figures are given below (`signoff sim signoff/kayspreadsynth.toml loop --corner
C`, commit 8688975, detector, pump, filter and bias on transistors against the model). The peak
deviations are in degrees of the reference, and their times in ns from the step.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| frequency error against the programmed ratio, ppm | at most 100 | 4.87 | 50.38 | 8.42 |
| start offset from the lock voltage at release, mV | at least 10 | 13.96 | 11.22 | 14.05 |
| phase error at the first comparison, degrees |  | 29.8 | 30.1 | 29.1 |
| mean phase error over the 12 cycles before the phase step, degrees |  | 0.49 | 0.91 | 0.39 |
| phase step, error of the model (`phase_step_pct`), % | at most 20 | 4.05 | 1.78 | 1.74 |
| ratio step, error of the model (`ratio_step_pct`), % | at most 20 | 3.02 | 1.35 | 1.67 |
| phase step peak, transistors | | −35.12 at 225.0 | −33.60 at 218.7 | −36.25 at 193.8 |
| phase step peak, model | | −35.00 at 215.9 | −33.61 at 214.8 | −36.28 at 190.5 |
| ratio step peak, transistors | | 23.69 at 121.1 | 25.49 at 124.0 | 18.58 at 104.3 |
| ratio step peak, model | | 23.00 at 117.4 | 25.39 at 122.3 | 18.27 at 103.2 |
| CPU-minutes | | 10.5 | 10.8 | 11.7 |

The CPU-minutes above were taken with other design runs sharing the machine. In CI's run of
commit 9dd6fde, whose settling runs started 8.22 to 11.05 mV off lock (8.22 mV at ss, below the
10 mV that the run must keep, `doc/failures.md`, section 26), the comparison gave the same
figures within 0.1 percentage point, and the three corners took 31.3 CPU-minutes in all.

The in-lock run's figures are given below (CI's run of commit 9dd6fde on a clean clone, every
block on transistors).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| div cycles with a wrong VCO count | 0 | 0 of 11 | 0 of 11 | 0 of 11 |
| comparisons corrected with the wrong sign | 0 | 0 of 12 | 0 of 12 | 0 of 12 |
| ring frequency over the cycle before the release, ppm | | −84 | +306 | −156 |
| phase error at the first comparison, degrees | | 56.2 | 73.4 | 40.2 |
| analog power with spread on, mW | at most 20 at tt | 2.81 | 1.98 | 4.34 |
| transient steps | | 17,125 | 16,615 | 22,913 |
| CPU-minutes | | 4.4 | 4.1 | 5.6 |

Both runs bound their time step with `bench/step_guard.va`, a Verilog-A module that OpenVAF
compiles and ngspice loads through OSDI. The settling run steps at 5 ps (4 ps at ff) from 250 ps
before to 800 ps after each reference edge (200 and 450 ps after 100 cycles) and at up to 200 ps
between. The in-lock run steps at up to 50 ps between the logic's reset and its first write, and at
4 ps (3 ps at ff) elsewhere. `doc/failures.md`, sections 9 to 11, 18 and 22, give the runs behind
both. The retimed prescaler waits for a fall of h, so the release's first div edge comes 40 to 73
degrees after the reference edge, and the loop pulls that in with the right sign in every cycle.
The settling deck with the pump disabled ended at 3,660 ppm at tt (60 cycles,
`LOOP_REGS=tests/cases/loop_regs_pump_off.txt LOOP_STEP=4e-12 python3 bench/loop_run.py loop
--corner tt --cycles 60`, commit 4ec7fd3), so an open loop fails the row. That check was not
repeated on the present bench, which needs `--no-steps` for it.

`make loop-settle CORNER=tt` ran the whole loop on transistors, every block and the logic through
d_cosim, from 10.97 mV below lock (−5,188 ppm) and a first phase error of 44.0°, for 250 reference
cycles with spread on (commit 14c6869, which preset the tap 11 mV below lock, 226,136 steps, 3,429
CPU-seconds and 4,512 s of wall time on a machine shared with other runs). The mean phase error
over the last 12 cycles was 1.41°, and the frequency error over the last 83 cycles was −118.8 ppm
against the programmed ratio. Over so short a window with the triangle running, the first-order
modulator's pattern beats inside the loop's bandwidth (K4 of `doc/design_review.rst`), which the
run of commit c66c2dd showed as windows of 12 to 72 cycles reading +199 to −200 ppm, so this run
does not stand for the `lock` row, which the settling run judges with the ratio held.

CI's run of commit 8b4d7c8 on a clean clone, alone on the 8-core machine, took 1,909 s of wall
time, and the test's processes used 193.9 CPU-minutes of user and system time, against 144.4 in
1,672 s for commit 9dd6fde and 92.9 for commit 5283944. That is below the ceiling of 200 but above
the aim of 150 and the 30 minutes of wall time (`ci-cpu` in `signoff/pending`). The prescaler bench
with its ring-driven point and seeds took 55.9 CPU-minutes against the plan's 24. Every row met in
the run of 9dd6fde stayed met, and `presc_mismatch`, `spur` and the own rows of the bias and drv
benches were met as well. `.ci/run`'s table of bench figures is given below. The ring, drv and
logic rows count ngspice's elapsed analysis time, which grows with the machine's load.

| bench | runs | CPU-minutes |
|---|---|---|
| ring | 6 | 10.9 |
| presc | 6 | 55.9 |
| pump | 6 | 8.3 |
| bias | 6 | 5.7 |
| drv | 6 | 1.3 |
| model | 9 | 24.8 |
| loop (characterisation, settling run, steps and model) | 3 | 32.7 |
| inlock | 3 | 17.0 |
| logic | 1 | 0.2 |
| planted fault `trim_reversed` (model) | 9 | 24.2 |
| planted fault `updn_swapped` (pump) | 6 | 9.3 |
| planted fault `lock_armed_in_standby` (logic) | 1 | 0.5 |
| total | 62 | 190.7 |

In the same run each planted fault was caught: `trim_reversed` by `bandwidth` (2.19 to 2.74 MHz at
tt and ss), `updn_swapped` by `pump_sign` (24 wrong signs of 24 at every corner at −40 and 125 °C)
and `lock_armed_in_standby` by `logic_bench`. The 208.5 CPU-minutes of CI's run of commit 63e0ff1
were measured with up to four design runs sharing the machine.

Corner crossings. `make crossings` runs each block's shortest bench at four crossings: ss at
−40 °C, ff at 125 °C and 0.665 V, ss at 125 °C with R and C at 0.8, and ff at −40 °C with R and C at
1.2. The pump bench covers the detector, pump and filter, the ring bench the vco, the presc bench
the buffer and prescaler, the drv and bias benches their blocks, and the in-lock run the loop.
`make crossings JOBS=4` at commit 37e634c (transistors, blocks as in CI's run of 8b4d7c8) met every
row that each point printed, as the table below gives. signoff refused the two passive crossings
of the ring and drv decks, which count as 18 misses of the run, because it looks for `{rspread}`
and `{cspread}` in the bench deck alone (`crossings-passives` in `signoff/pending`). The presc and
in-lock benches, which run the ring on transistors, met their rows at those crossings.

| bench | ss, −40 °C | ff, 125 °C, 0.665 V | ss, 125 °C, R and C 0.8 | ff, −40 °C, R and C 1.2 |
|---|---|---|---|---|
| pump: spur, dBc, and wrong signs | −107.1, 0 | −102.6, 0 | −106.7, 0 | −106.2, 0 |
| pump: `offset_pct` (printed), % | 120.7 | 90.1 | 82.7 | 127.3 |
| ring: lowest and highest frequency, GHz, least overlap | 2.85, 6.92, 0.630 | 2.58, 7.57, 0.521 | refused | refused |
| presc: highest and lowest input, GHz, wrong seeded cycles | 7, 3, 0 | 7, 3, 0 | 7, 3, 0 | 7, 3, 0 |
| drv: rise and fall, ps, power, mW | 17.9, 17.8, 0.052 | 14.9, 13.9, 0.056 | refused | refused |
| inlock: wrong counts and signs, power, mW | 0, 0, 1.96 | 0, 0, 3.23 | 0, 0, 2.20 | 0, 0, 3.93 |
| bias: C1 settling, ns, overshoot, LSB, power, mW | 67.5, 0.38, 0.180 | 32.3, 0.25, 0.342 | 51.5, 0.08, 0.304 | 49.2, 0.23, 0.264 |

The points took 0.8 to 522 CPU-seconds each, the presc bench about 500 a point. Before the run, the
in-lock run at ff with R and C at 1.2 stopped in its band search with a time step too small,
because the runs chose their fast-corner step cap from rspread. They now take it from the header's
model file (`doc/failures.md`, section 33), and the ring-like source of the drv and presc benches
picks its corner from the current of one sensing fin for the same reason (section 32).

Doubled wire loads. `make wires2x JOBS=4 NORMAL=...` reran every bench with cwire at 0.3 fF
and set each row beside CI's figure of commit 8b4d7c8 at 0.15 fF (commit 4e233db, transistors,
the blocks of 8b4d7c8). The table below gives the rows that printed at both loads, as the worst
corner's margin at each load. The run is recorded and gates nothing.

| row | limit | margin at 0.15 fF | margin at 0.3 fF |
|---|---|---|---|
| `drv_rise`, ps | at most 30 | +7.08 (ss) | +6.72 (ss) |
| `drv_fall`, ps | at most 30 | +8.99 (ss) | +8.75 (ss) |
| `drv_power`, mW | at most 1.5 | +1.431 (ff) | +1.430 (ff) |
| `bias_settle`, ns | at most 100 | +23.58 (ss) | +23.54 (ss) |
| `bias_overshoot`, LSB | at most 0.5 | +0.085 (ff) | −0.868 (ff) |
| `bias_power`, mW | at most 0.5 | +0.057 (ff) | +0.057 (ff) |
| `ring_low`, GHz | at most 4.6 | +1.636 (tt) | +1.637 (tt) |
| `ring_high`, GHz | at least 5.4 | +0.689 (ss) | +0.685 (ss) |
| `ring_overlap` | at least 0.25 | +0.112 (ff) | +0.114 (ff) |
| `presc_high`, `presc_low`, `presc_mismatch` | | +0.5 GHz, +0.5 GHz, 0 | +0.5 GHz, +0.5 GHz, 0 |
| `inlock_count`, `inlock_sign` | 0 | 0, 0 | 0, 0 |
| `power`, mW | at most 20 at tt | +17.18 | +17.17 |

Doubled wires take the bias bench's C1 overshoot past its half LSB at tt (0.87 LSB) and ff
(1.37 LSB), on the carry steps of the tap's ladder, and leave ss at 0.516 LSB. The pump bench's
pulse run at ss/−40 °C and the characterisation's pump deck at tt and ss stopped with a time step
too small, so the pump, model and loop rows gave no figure at 0.3 fF (`wires2x-bias` and
`wires2x-pump-decks` in `signoff/pending`, `doc/failures.md` section 35).

Logic rows (RTL, no corner): the Icarus reset test gives `reset_unknowns = 0` over eight register
states, and the logic bench, closed around the model with the parameter files in `tests/cases/`,
runs 26 cases with `failures = 0` (`make logic`, CI's run of commit 784329d). Yosys maps `pll_ctrl` to 2,948
cells with 390 flops and no latch (commit 74e8079).

The pump bench of the sign-off (`bench/pump_run.py`) drives the bias, detector, pump and filter,
wired as `analog/pll.sp` wires them. It sets the reference 20 and 200 ps ahead of div and behind
it at vctrl 0.22, 0.35 and 0.48 V, and reads each comparison's net charge from the filter's two
capacitors. Every corner at −40 and 125 °C gives `sign_errors = 0` of 24, with 0.80 to 1.67 fC for
the 20 ps steps and 8.4 to 15.5 fC for the 200 ps steps, and the planted fault `updn_swapped`
targets that row. Each trim code then takes two 300 ps up pulses and two down pulses at 0.35 V
once settled. Their worst mismatch is −1.15 to +1.97 %, and up and dn overlap by 46.9 to 84.8 ps.
One DC deck reads every code over vctrl 0.20 to 0.50 V. The table below gives its figures, the
offset over 16 seeds of 20 mV threshold offsets (sigma) on every one of the pump's and bias
block's 106 devices, and the reference spur from the pump's ripple in integer lock with the ring's
measured gain of 2.21 to 2.32 GHz/V, without leakage or mismatch (`signoff sim ... pump`, commit
e3bf1bc, transistors, 77 to 109 CPU-seconds a point on a machine shared with other runs).

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| up current at code 0, 0.35 V, µA | | 36.0 to 36.6 | 28.2 to 28.6 | 47.5 to 48.3 |
| up current at code 7, 0.35 V, µA | | 79.6 to 80.1 | 62.3 to 62.5 | 105.2 to 105.9 |
| DC up/down mismatch over 0.20 to 0.50 V, % | at most 2 | 0.40 to 0.64 | 0.52 to 0.76 | 0.35 to 0.60 |
| 300 ps pulse mismatch over the codes, % | at most 2 | −0.58 to +1.82 | −1.00 to +1.97 | −1.15 to +1.35 |
| trim ratio | at least 2.2 | 2.175 to 2.205 | 2.172 to 2.200 | 2.174 to 2.206 |
| largest trim step, % | plan: 12 | 12.31 to 12.72 | 12.08 to 12.60 | 12.43 to 12.80 |
| `offset_pct`, worst seed, % of the mean | printed | 88.9 to 120.4 | 89.0 to 120.7 | 88.5 to 119.7 |
| `spur_dbc` | at most −35 | −103.4 to −102.9 | −107.5 to −107.0 | −100.4 to −99.3 |
| detector, pump and filter at code 7, mW | | 0.165 to 0.178 | 0.123 to 0.132 | 0.228 to 0.246 |

The trim ratio misses 2.2:1 at 125 °C, and the up source stays in weak inversion at −40 °C for
lack of headroom at vctrl 0.50 V, which leaves the seeded offset near 120 % (`pump-trim-ratio` and
`pump-mirrors` in `signoff/pending`, `doc/failures.md` section 27). Before the replica amplifier's
repair of section 27 the DC mismatch at vctrl 0.20 V and −40 °C was 10.1 % at ss. After its enable
the pump's up current comes within 5 % of its settled value in 3.2 to 6.4 ns at codes 0 and 7 (the
model bench's recovery decks, commit 3e4811e, transistors). The model bench's precharge deck, with the
wider C1 gate, leaves C1 0.22 mV and vctrl 1.90 mV off after the 22-cycle precharge at ss/125 °C
(commit 02945f3, transistors). The vctrl residual is more than half a tap LSB (1.12 mV at ss), and
the model runs with the fitted precharge. The model bench's pump deck fits each code's currents from
pulses a reference period apart, after three periods with ref and div together, and reads up
over down by +0.45 to +0.83 % at tt/25 °C, +0.51 to +1.19 % at ss/125 °C and +0.83 to +1.59 % at
ff/−40 °C (`signoff sim ... model`, commit 3feee22, transistors).

The bias bench of the sign-off (`bench/bias_run.py`) steps the seven-bit precharge tap through
every code into the filter and pump, wired as `analog/pll.sp` wires them, at every corner at −40
and 125 °C. Its 132 steps of 150 ns visit every code, every step size from 1 to 127 codes in both
directions within one code, both full-scale steps and the carry through every bit. The table below
gives its figures (`signoff sim signoff/kayspreadsynth.toml bias --corner C --at temp=T`, commit
02945f3, transistors, 42 to 50 CPU-seconds a point on a machine shared with other runs). The rows
`bias_settle`, `bias_overshoot` and `bias_power` are the project's own, from the architecture's
budgets.

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| worst settling of C1 to ½ LSB, ns | at most 100 | 43.0 to 49.7 | 67.5 to 76.4 | 27.1 to 31.0 |
| worst settling of vpre to ½ LSB, ns | | 47.2 to 48.0 | 74.1 to 75.0 | 28.1 to 29.3 |
| overshoot of C1, LSB | at most 0.5 | 0.13 to 0.22 | 0.05 to 0.38 | 0.31 to 0.42 |
| tap error from its line, mV | | 0.31 to 0.69 | 0.21 to 0.60 | 0.44 to 0.75 |
| bias block's power, mW | at most 0.5 | 0.255 to 0.309 | 0.180 to 0.221 | 0.371 to 0.443 |

The worst step is always the rising full-scale step. The C1 precharge gate's pfet is 120 fins, so
that step settles in 76.4 ns at ss/125 °C, against 105.1 ns with 80 fins, where the switch alone
needed 98.6 ns from an ideal source. The worst overshoot, 0.42 LSB at ff/−40 °C, is the carry from
64 to 63. The crossing of F9, ff at 125 °C and 0.665 V, settles in 32.3 ns with 0.25 LSB of
overshoot. Off in lock, the gate leaks at most 4.0 nA into C1 at 10 mV from its tap (ss/125 °C),
which costs 0.05° of phase and a −113 dBc spur (`doc/failures.md`, sections 30 and 34). Before the
buffer's class-AB output stage, falling steps of 94 codes or more never settled within 150 ns at
ss/125 °C, and C1 overshot by 6.0 LSB at ff/−40 °C.

## 2. Registers

The logic takes register writes on the rising edge of `ref_clk` with `reg_we`, from the first
edge after `rst_n` rises. Writes to unused addresses or reserved bits change nothing. Writing
CTRL = 0x03 alone starts a cold lock with 0.5 % spread. The registers are listed below.

| addr | register | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | 0 | 0→1 starts a cold lock, 1→0 stops every block and clears cal_fail |
| | | 1 | spread | 1 | triangle on; 0 holds the ratio at its top, 16 + 2/3 |
| | | 2 | standby | 0 | keeps band, trim and tap, stops the loop, precharges the filter, refreshes the tap every 10 µs |
| | | 3 | int_mode | 0 | integer mode with mc held; a change searches again |
| | | 4 | int_17 | 0 | in integer mode, 1 = ÷17 (5.1 GHz), 0 = ÷16 (4.8 GHz) |
| | | 5 | hold_bottom | 0 | ratio held at the bottom, 16 + 2/3 − 4800·step/2²⁴ |
| | | 7:6 | | 0 | reserved |
| 0x1 | BAND | 3:0 | band | 8 | band used under override |
| | | 7 | ovr | 0 | skips the search; a loss of lock then sets cal_fail instead of searching; with the TRIM and VSEL overrides it also skips the counts |
| 0x2 | TRIM | 2:0 | trim | 4 | trim used under override |
| | | 7 | ovr | 0 | use [2:0] instead of the trim from the chord |
| 0x3 | STEP_LO | 7:0 | step[7:0] | 0x23 | triangle step, taken at the triangle's top |
| 0x4 | STEP_HI | 1:0 | step[9:8] | 1 | step 291 gives 0.500 % |
| 0x5 | VSEL | 6:0 | tap | 64 | precharge tap under override |
| | | 7 | ovr | 0 | use [6:0] instead of the predicted tap |
| 0x6 | TEST_EN | 6:0 | drv, pfd, cp, presc, buf, vco, bias | 0 | forced enables |
| | | 7 | ovr | 0 | enables come from [6:0], for test only |
| 0x7 | TEST_CAL | 0 | presc_rst | 1 | forced prescaler reset |
| | | 1 | cal | 0 | forced cal |
| | | 3:2 | csel | 1 | forced vcal tap |
| | | 4 | pchg | 0 | forced precharge |
| | | 7 | ovr | 0 | these four come from this register, for test only |
| 0x8 to 0xF | | | | | unused |

A cold lock follows the steps below, counted in reference cycles from the edge that takes the
CTRL write. The prescaler is released just after a reference edge, 313 cycles after the write.

| step | cycles | blocks on | what it does |
|---|---|---|---|
| start | 10 | bias, ring, buffer, prescaler held | ring starts on the mid vcal tap |
| band search | 64 | same | four 12-cycle counts pick the band nearest the spread's centre |
| low and high counts | 210 | same | 100-cycle counts at the low and high vcal taps |
| tap division | 5 | same | tap and trim from the chord, two quotient bits a cycle |
| precharge | 22 | same and the pump | filter driven to the predicted tap, detector off |
| arm | 1 | every block | detector on, prescaler still held |

Each search step settles for 2 cycles, counts for 12 and reads for 2. Each chord count settles
for 4 cycles and counts for 100, and the low count is read in the first 2 cycles of the high
tap's settling, since the high tap does not depend on it. From the start to the end of the
division the filter is held at the mid tap (code 64), where the ring does not follow it, so the
precharge starts within about 0.1 V of the predicted tap. At the end of the 22-cycle precharge
the bias block leaves C1 0.66 mV and vctrl 0.94 mV from the tap at ss/125 °C, within half a tap
LSB (precharge deck of the `model` bench, commit 0cead96, transistors). The first search count
opens 40 ns after the enables. The start bench on transistors (`signoff sim bench/blocks.toml
start --corner C --at temp=T`, commit 420eb20) gives vcal within 1 mV of its final value 11.7 to
16.4 ns after them and the ring within 0.1 % of its final frequency after 6.1 to 8.9 ns, at
tt/25 °C, ss/125 °C and ff/−40 °C, with the filter precharged from 0 V at the same time.

A 12-cycle count of f / 2 reads 99.75 at the spread's centre, so one count is 1 %. The thresholds
of 103, 99 and 105 (spread, integer 16 and integer 17) put the decision half a band step above
the target, and the search keeps the nearer band unless the target lies within one count of the
midpoint between two bands. The logic bench checks that choice for bands 5.8 and 6 % apart over
eight gate phases and with one count of error either way (`count_gate_phase` and
`count_error_orders`).

The pump is turned on at the start of the precharge, so that its up source has recovered before
the first comparison, and no charge reaches the filter while the detector is off. The predicted
tap aims at the ratio the modulator starts from: 16 + 2/3 (5.000 GHz) in spread mode, since the
triangle restarts at its top, the bottom ratio with hold_bottom, and 16 or 17 in integer mode.

With the band, trim and tap all overridden (bit 7 of BAND, TRIM and VSEL), nothing is left to
calibrate. A CTRL write with enable set then runs only the start, the precharge and the arm step,
and releases the prescaler 34 cycles after the write, with the pump on for the last 23 of them.
TEST_EN and TEST_CAL are not needed on that path. With any two of the three overrides the counts
still run and the overridden codes are kept.

Lock is set after three clean 32-cycle windows in a row. A window is clean when it holds 31 to 33
div edges and every reference edge in it has a div edge within one cnt_clk cycle. Lock clears on
the first window that is not clean. If three clean windows in a row do not come within 300 cycles
of the release, or of the last clean triple, the search runs again, and under band override
cal_fail is set instead.

In standby the band, trim and tap are kept, the filter is precharged to the tap, and the low and
high counts refresh the tap at entry and every 10 µs. A refresh whose tap falls outside codes 8
to 119 (0.22 to 0.48 V) moves the band one step toward the target and counts again, until the tap
fits. At either end of the bank, under band override, or where a step would turn back, the tap is
clamped to 8 or 119 instead. A standby exit aborts a refresh at once and keeps the band and tap
from before it. The filter is already at the kept tap, so the exit runs a 12-cycle wake step,
with the ring on the mid vcal tap and the pump on with the detector off, then the arm step, and
releases the prescaler 14 cycles after the write, unless a mode written in standby makes it a
cold lock. The wake step turns the pump on 43 ns before the first comparison. The model's
recovery tables give the up current within 1 % of its settled value by then at the trim code the
chord gives at each point of `tests/cases/` (5 at tt/25 °C and ff/−40 °C, 6 at ss/125 °C), and
within 6 % at code 0 at ss/125 °C.

## 3. Set-up

The project needs `signoff`, the sign-off command installed on this machine kind, besides
ngspice 45 with OSDI and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys, a C++17 compiler, Python 3.11
and the ASAP7 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine two commands do all set-up and runs:

    make loop CORNER=ss   # builds the logic and tools, then runs the transistor loop for 40 cycles
    make test             # builds everything, runs the own tests and the whole sign-off, prints the pending list

`.ci/run` installs what is missing, checks that ngspice loads the kit's OSDI models and the logic
through d_cosim (`make tool-check`), calls `make test` with an empty `HOME`, and prints each
bench's CPU-minutes with the source of each figure (CPU time, or ngspice's elapsed analysis time),
the user and system time of every process of the test, and the wall time. Other targets are
listed below.

| target | what it runs |
|---|---|
| `make model CORNER=c` | the loop model bench at one corner, every temperature |
| `make compare CORNER=c` | the `loop` bench: the characterisation, the settling run with the behavioural ring, its phase and ratio steps and the model from the same state (`make settle` is the same run) |
| `make inlock CORNER=c` | ten reference cycles on transistors started in lock |
| `make loop-settle CORNER=c` | the whole loop on transistors settling from at least 14 mV below lock for 250 cycles, about 42 minutes on a quiet machine |
| `make logic` | the reset test and the logic bench |
| `make bias CORNER=c` | the sign-off's bias bench at one corner at −40 and 125 °C |
| `make cal` | design bench outside the sign-off (`bench/blocks.toml`) |
| `make crossings` | each block's shortest bench at the four corner crossings (`JOBS=`, `BENCHES=`) |
| `make wires2x` | every bench with cwire doubled beside the normal load or CI's figures (`NORMAL=`) |
| `make ring-source` | the ring's edges, levels, duty and drive at every corner at −40, 25 and 125 °C, written into `bench/ring_source.inc`, about 20 minutes |
| `make ring-detail` | the ring's curve, gain, pushing, power and enable ripple at every corner, −40 and 125 °C |
| `make presc-release` | the prescaler's first div cycle over one period of the release's phase, at every corner, −40 and 125 °C, about 40 minutes |
| `make model-r5 CORNER=c` | the model through mode switches while locked and a 1 ms temperature ramp, from block runs at −40 and 125 °C |
| `make check` | the own tests of the loop measurements (`loopmeas`), the model, the ring bench's figures, the in-lock preset figure, the pump bench's figures, the drv bench's clock figures, the ring source's writer and the characterisation script |

The targets that run longer than a minute print a progress line once a minute (the simulated time
of the loop runs, or the ngspice runs started) and end with their figures and the commit they
started on.

## 4. Layout of the tree

The folders are listed below.

| folder | contents |
|---|---|
| `analog/` | one hand-written subcircuit a block, and `pll.sp`, which only connects them |
| `rtl/` | `pll_ctrl` in SystemVerilog, and the wrapper for ngspice's d_cosim |
| `model/` | the event-driven C++ loop model around the Verilated logic, and the measurement library that serves the model and the loop runs (`loopmeas`) |
| `bench/` | ngspice decks, the characterisation script and its decks, the loop and pump runners, the progress wrapper `watch.sh` and the step bound `step_guard.va` |
| `bench/standin/` | behavioural stand-ins used only to bring the first loop up, never in the IP |
| `tests/` | own tests, the logic bench and reset test, planted faults (`cases/`, `faults/`) |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | design review table and design failures |
