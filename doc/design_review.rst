.. ------------------------------------------------------------------------------------------------
.. design_review.rst : faults found in the plan and their cover
.. ------------------------------------------------------------------------------------------------

=======================================
kayspreadsynth design review
=======================================

1. Review of the plan
=====================

The plan was reviewed before design work by readers who had only the requirements and the plan.
They worked concrete cases through it by hand and reported the faults below. No circuit was
simulated in that review. Each fault was fixed in the plan without easing a limit. A second
reading of the plan later gave five more cases (C1 to C5). Sections 2 to 4 hold the reviews of
the first loop, of the plan's revision 2 and of the logic and model.

The table below gives each case, its severity, the fix and the run that covers it. A run marked
*waiting* belongs to a part that is not built yet and stands in ``signoff/pending``. Model figures
come from the C++ loop model with parameters from transistor block runs at the same corner and
temperature (``model`` bench). Logic-bench cases run the RTL, Verilated, inside that model with
the parameter files in ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Calibration steps reached the ring only through the filter (105 to 255 pF), so a
       4-cycle settle left the applied step 8 to 37 % short and the trim up to 1.4x high.
     - blocking
     - The ring takes ``vcal`` and ``cal``, and a switch pair feeds its starving gates from
       ``vcal`` during counts. The filter is precharged in parallel from the buffered ``vpre``.
     - ``bench/cal.sp`` (bias, pump, filter, ring and buffer on transistors). ``signoff sim ... cal --corner tt`` gives the gate within 0.22 mV of each tap 4 reference cycles after ``csel`` changes (``gate_err_mv``). The ring's gate follows ``vcal`` through the new ring's own switch pair. The calibration sequence on transistors at ss/125 C and ff/-40 C with C1 at release: *waiting* (it runs in the model only). Model bandwidth after trim, 3.86 to 4.60 MHz at every corner and temperature (``model``).
   * - R2
     - Nothing aligned the divider's restart to the reference, and an 8-tap precharge left
       +-21 mV, so relock took 1.2 to 1.5 us at ss.
     - blocking
     - The prescaler is held in reset and released just after a reference edge, and ``vpre``
       is a 5-bit tap (+-4.7 mV).
     - The loop bench releases the prescaler just after a reference edge (``phase0_deg`` printed). The model
       rows ``cold_lock`` (1.63 to 1.93 us) and ``relock`` (0.48 to 0.82 us) sweep 16 start
       phases, the count gate phase and the tap error over +-1/2 LSB, with a target midway
       between two bands (``model``, every corner and temperature).
   * - R3
     - 48-cycle counts over a 5.3 % band gave +-9.4 % slope error.
     - serious
     - Bands span 10 % and trim counts last 80 cycles (about 58 counts apart).
     - Logic-bench cases ``count_gate_phase`` and ``count_error_orders`` (known ring gain, gate
       phase swept, count errors of both signs in both orders). The plan later replaced the
       80-cycle counts with 100-cycle counts at least 100 counts apart (F4).
   * - R4
     - The two-point chord missed the local ring gain by 0.29 to 1.42x.
     - serious
     - Low, mid and high counts give a parabola whose slope at the predicted lock voltage sets
       the trim. Geometric 3-bit trim over at least 2.2:1.
     - Ring detail bench prints the local-to-chord slope ratio (``slope_ratio_min`` and ``slope_ratio_max``, 0.38 to 1.26 over the seven corner and temperature points). The three-point fit was
       replaced by a near-linear ring and a two-point chord (F4, F5, G1). Model bandwidth at
       every corner and temperature with the target midway between two bands (``model``).
   * - R5
     - A 25 % band overlap left the lock point outside the pump's window.
     - blocking
     - Bands span at least 10 % and lie at most 4 % apart. The search aims at the spread's
       centre, and moves one band when a predicted lock voltage lies outside 0.22 to 0.48 V.
       The specification's 25 % overlap row stands.
     - Ring bench band step and overlap (``overlap_min`` 0.35 to 0.63 meets the row. The band step is 4.2 to 8.9 %, not the plan's 4 %, because the ring's speed spreads 2.1 times over the corners, and stands in ``signoff/pending`` as ``band-step-4pct``). The model runs
       a whole triangle with the target midway between two bands (``spread_pct`` 0.498 to
       0.503 %). A switch to integer 16 and 17 while locked runs in the logic bench
       (``integer_16_17_locked``). ``make model-r5`` runs the -40 to 125 C ramp after lock in
       the model, which keeps lock and band but drives vctrl out of its window
       (``drift-after-lock`` in ``signoff/pending``).
   * - R6
     - Standby stopped the prescaler and tripped loss of lock, so relock became a cold lock.
     - serious
     - Lock detect is cleared in standby and re-armed after the first clean window. A search
       restarts only after 300 cycles without lock.
     - Logic-bench case ``standby_in_lock`` (codes kept, no search) and the model's ``relock``
       row through standby at every corner and temperature. The planted fault
       ``lock_armed_in_standby`` fails the logic bench.
   * - R7
     - A failed calibration or a band override looped forever.
     - serious
     - Sticky failure flag, nearest band held, filter parked, no retry before the next enable.
       The divide-by-2 must reach the ring's top band.
     - Logic-bench cases ``ring_2pct_slow`` and ``band15_override_ff`` (20 us each). Prescaler
       bench prints the divide-by-2's highest frequency (``div2_fmax_ghz`` reaches the 10 GHz top of its grid at five corner and temperature points, against a top band of at most 8.66 GHz at ff/-40 C).
   * - R8
     - Transistor loop runs could not meet a 10-minute cap.
     - serious
     - Settling runs use a 4 ps maximum step and print their step count and wall time. The
       two-run form replaces a run only beyond 30 minutes a corner.
     - ``make loop CORNER=ss`` timed: 40 reference cycles at ss took 42,754 steps in 565 s of wall time, 13.2 ms a step, before the last change to the logic. The settling run (150 cycles after release) took 136,036 steps and 1,645 s at tt alone, and 1,864 to 1,892 s at ss and tt with six other runs sharing the machine, so it sits at the 30-minute line. The fast corner steps at 3 ps and took 180,731 steps in 2,391 s. These runs led to the two-run form of F13.
   * - C1
     - The prescaler's reset stopped ``cnt``, the clock that every calibration count uses.
     - blocking
     - ``presc`` has two controls. ``en`` runs the divide-by-2 and ``cnt``, and ``rst`` holds
       only the 4/5 stage and the divide-by-4.
     - The loop bench holds the prescaler's reset for four reference cycles with ``en`` high and prints ``cnt_in_reset_ghz`` (2.50 GHz at tt and at ss).
   * - C2
     - A restart that never reaches a clean window never declares loss of lock, so no new search
       starts after drift in standby.
     - serious
     - A timeout starts at every restart. Without a clean window within 300 cycles of release
       the band search runs again (under band override the flag is set).
     - Logic-bench case ``restart_no_clean_window``.
   * - C3
     - The ``vpre`` tap chosen at calibration is stale after drift, so relock starts up to
       30,000 ppm off and misses 1 us at ss.
     - serious
     - At standby entry, and periodically in standby, the ring and divide-by-2 run briefly,
       the counts at the ``vcal`` taps are taken again and the kept tap is updated.
     - Logic-bench cases ``drift_in_standby`` and ``exit_mid_refresh``.
   * - C4
     - The mid-point of the slope fit came from a 16-cycle search count (0.75 %), which moves
       the fitted slope by up to 15 %.
     - serious
     - The mid point is counted again for 80 cycles in the chosen band, inside the cold-lock
       margin.
     - Superseded by F5: a two-point chord from 100-cycle counts replaces the three-point fit.
       Logic-bench case ``count_gate_phase``.
   * - C5
     - The counter clock was to be timed at 2.5 GHz, while the ring can run at 5.8 GHz during a
       search (345 ps on ``cnt_clk``).
     - serious
     - ``cnt_clk`` is constrained at each timing corner to half the ring's highest measured
       top-band frequency at ``vcal`` high.
     - Flow slack rows: *waiting* (flow).

2. Review of the first loop
===========================

The first loop was built and locked on transistors at tt, ss and ff. A second reading of its
netlists, benches, logic and figures gave the findings below. The plan was fixed for each without
easing a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - F1
     - The lock rows started on frequency with a 14.5 to 21 degree phase error, so a weak, slow
       or wrongly phased loop passed.
     - serious
     - The settling run starts at least 10 mV from the lock voltage with a 30 degree phase error
       and prints the final phase error.
     - ``loop`` prints ``vstart_off_mv`` (10.4 to 11.1), ``phase0_deg`` (29.1 to 30.1) and
       ``phase_end_deg`` (2.06 to 2.19), transistors, CI's run of commit 63e0ff1.
       The settling deck at tt with the pump disabled (``tests/cases/loop_regs_pump_off.txt``,
       60 cycles) ends at 3,660 ppm with the deck of commit 4ec7fd3 (3,638 ppm on the first
       ring), and fails ``lock``. The planted fault ``updn_swapped`` is a sign-off fault entry on ``inlock_sign``;
       run by hand at tt in a patched copy it gave ``sign_errors`` 8 of 8.
   * - F2
     - The frequency error was taken against the counted ratio, so a wrong modulus read 0 ppm.
     - serious
     - ``loopmeas`` fits ring phase against the programmed phase (16 + 2/3 less the triangle's
       ramp) and fails a wrong modulus.
     - ``tests/loopmeas_test.cpp``: dividers by 16 and by 18 in place of 17 read -39,918 and
       +39,918 ppm and fail.
   * - F3
     - The ring's enable sat in series in stage 1, so a 2 kOhm driver moved the lock voltage 16
       to 21 mV.
     - serious
     - The enable acts on the voltage-to-current stage and holds a node, outside the signal path.
       Every logic output in the loop benches passes through a kit standard cell.
     - Ring detail bench ``en_ripple_ppm`` (en through 2 kOhm with 20 mV of ripple): 0.42 to
       2.56 ppm at every corner and temperature, transistors (CI's run of commit 4ec7fd3, and
       ``make ring-detail`` at commit d1b6ec4 with the same figures). ``loop`` and
       ``inlock`` drive every logic output through a kit INVx1 cell.
   * - F4
     - Band steps of 4.2 to 8.9 % and a local slope of 0.38 to 1.26 of the chord broke the trim
       budget.
     - blocking
     - A linear voltage-to-current ring with a thermometer-decoded bank, a chord from two
       100-cycle counts, and a trim centred on the measured gain spread.
     - Ring detail bench (``slope_ratio_min``, ``slope_ratio_max``) and ring bench
       (``band_step_max_pct``). The model's
       ``bandwidth`` row with the count phase swept: 3.85 to 4.62 MHz at every corner and
       temperature (model, CI's run of commit 4ec7fd3).
   * - F5
     - The cold-lock sequence with a mid recount took 596 of 600 cycles, 854 with a band move.
     - serious
     - Two-point chord, an 80-cycle search, no band move, and the failure flag outside 0.22 to
       0.48 V. The tap division takes 10 cycles of the margin (58 left).
     - Model ``cold_lock`` 1.63 to 1.93 us at every corner and temperature with the target
       midway between two bands. The logic bench's ``cold_lock_*`` cases.
   * - F6
     - A 5-bit tap left a 670 ppm tail that needed up to 211 cycles at ss.
     - serious
     - A 7-bit tap (``vsel[6:0]``).
     - Model ``cold_lock`` and ``relock`` with the tap error at +-1/2 LSB. The bias block's tap
       error is at most 0.75 mV (ff/-40 C, half an LSB is 1.24 mV there) over every corner at
       -40 and 125 C (``bias`` bench).
   * - F7
     - An exit during a standby refresh waited for its counts (1.56 us).
     - serious
     - An exit aborts the refresh and keeps the previous tap.
     - Logic-bench case ``exit_mid_refresh``. Model ``relock``.
   * - F8
     - The pump's mirrors ran in weak inversion (0.24 to 0.66 uA a fin), so a 20 mV offset moved
       the current by +57 / -36 %.
     - serious
     - The pump's nmos mirrors are 240 nm long, in moderate inversion (gm/Id 13 to 22 /V), and
       the bias block's unit-current mirror is 80 nm long (9.7 to 15.8 /V). The 80 nm up source
       stays in weak to moderate inversion (15 to 36 /V), because at vctrl 0.5 V and ss its
       0.15 V of headroom is about its saturation voltage. The replica amplifier's pair is
       256 fins at half the current, so its tail keeps 72 mV at vctrl 0.2 V and -40 C.
     - The ``pump`` bench at every corner at -40 and 125 C (``signoff sim ... pump``, commit
       e3bf1bc, transistors): the current of every code over vctrl 0.20 to 0.50 V, DC up/down
       mismatch at most 0.76 % (10.1 % at ss/-40 C before), trim ratio 2.172 to 2.206, and
       ``offset_pct`` 88.5 to 120.7 % (sigma 57 to 80 %) over 16 seeds of 20 mV offsets on the
       106 devices of the pump and bias block, with the code 4 current over the seeds at 18.1 to
       142.5 uA at ss/-40 C (``doc/failures.md`` section 27). The trim ratio stays open.
   * - F9
     - The precharge buffer was never loaded with the real filter.
     - serious
     - The bias bench of the sign-off steps the tap through every code into the real filter
       and pump. The buffer's pull-down is class AB, a capacitor across Rf filters the
       ladder's carry glitch, and the C1 precharge gate's pfet is 120 fins.
     - ``bias`` bench, every corner at -40 and 125 C (``signoff sim ... bias``, commit
       02945f3, transistors): C1 settles within 27.1 to 76.4 ns and overshoots by at most
       0.42 LSB (ff/-40 C, the carry), against 105.1 ns at ss/125 C with the 80-fin pfet. Off
       in lock, the gate leaks 4.0 nA into C1 at 10 mV from its tap (ss/125 C, 2.7 nA
       before), a phase offset of 0.05 degrees and a spur of -113 dBc, and injects at most
       18 uV onto C1 at pchg's fall (``doc/failures.md``, sections 30 and 34).
   * - F10
     - The prescaler's output stage was not the published fo pair.
     - serious
     - Single-clock fo latches fed from nodes that hold through their phase, or the two-phase
       stage kept with its failing bench recorded.
     - The output stage is a pair of single-clock fo latches on h whose data gates come from
       la and bb, and the hbb inverter is gone (``doc/failures.md`` section 29). ``signoff sim
       ... presc`` at every corner at -40 and 125 C divides by 16 and 17 from 2.5 to 9 GHz and by
       2 at 10 GHz, at 0.0112 to 0.0172 mW at 5 GHz, the two-phase stage's power (commit
       1d2b17a, schematic). The release bench gives no wrong phase at every corner at -40 and
       125 C. The
       short first div cycle that a trial in-lock run found at ss (14 ring cycles when presc_rst
       fell 36 ps after a clk rise, ``doc/failures.md`` section 10) is mended by the retimed
       release of K3. The ``presc`` bench with its seeds and its ring-driven point runs on the
       fo latches with no wrong div cycle at every corner at -40 and 125 C (commit 3aa0e91,
       ``doc/failures.md`` section 31), and the slowed-hbb fallback went with the hbb inverter.
   * - F11
     - Benches missed their real neighbours and both temperatures.
     - serious
     - Each bench drives and loads its block with its neighbours.
     - The ring bench loads the ring with the buffer, prescaler and driver, and the
       characterisation's ring decks do the same for the model and loop benches. The pump bench
       runs in the sign-off at every corner at -40 and 125 C (K2). The drv bench runs there at
       the same points behind the buffer and the running prescaler, fed by the ring's edges,
       levels, duty and output resistance at that point (``bench/ring_source.inc``), with the rows
       ``drv_rise``, ``drv_fall`` and ``drv_power`` (``doc/failures.md`` section 25). The bias
       bench runs there at the same points (F9).
   * - F12
     - The first div cycles after a release used a stale mode, standby exit released the
       prescaler with the pump on, and enable alone pumped vctrl to the rail.
     - serious
     - Mode and step reach the div domain as static values, mc leaves reset at the mode's value,
       standby exit repeats the start sequence, every register resets to a working value.
     - Logic-bench cases ``mc_first_div_edge``, ``no_pump_before_compare`` and ``enable_alone``.
   * - F13
     - The transistor loop took 31 to 40 minutes a corner.
     - serious
     - The two-run form: ``loop`` (pfd, cp, lpf and bias on transistors, ring and dividers
       behavioural, fitted at the corner) and ``inlock`` (every block on transistors, ten cycles
       in lock). The whole loop stays as ``make loop-settle``.
     - CI's wall time and CPU-minutes, printed by ``.ci/run``. A Verilog-A step bound
       (``bench/step_guard.va``) holds the step at 5 ps (4 ps at ff) around each reference edge
       and lets it grow between them. CI's run of commit 5283944 on a clean clone, alone on the
       8-core machine, took 1,021 s of wall time and 92.9 CPU-minutes over every process of the
       test, with the settling run at 4.3 to 5.1 CPU-minutes a corner and the in-lock run at
       3.4 to 4.9 (commit 784329d: 1,110 s and 85.5 CPU-minutes). The 208.5 CPU-minutes of CI's run of commit 63e0ff1 came with up to four
       design runs sharing the machine.
   * - F14
     - The trim range sat about 1.6 times too high.
     - blocking
     - Eight geometric levels of 36 to 80 uA at tt.
     - Pump currents of every code (``pump`` bench: 28.2 to 48.3 uA at code 0 and 62.3 to
       105.9 uA at code 7 at vctrl 0.35 V, commit e3bf1bc). Model ``bandwidth`` at every corner and
       temperature. The planted fault ``trim_reversed`` moves the model's bandwidth to 2.18 to
       2.78 MHz at tt and ss (CI's run of commit 784329d).

3. Review of revision 2
=======================

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - G1
     - A +-10 % local slope broke the bandwidth (5.16 MHz at ff) and acquisition budgets.
     - serious
     - Local slope within +-6 % of the chord, the curve within 1.5 mV of the chord at the lock
       points, a 7-bit tap, a +-0.3 % start error budget.
     - Ring detail bench slope ratio and bow (transistors, CI's run of commit 4ec7fd3): 0.85 to 1.18
       and up to 12.7 mV at ss/125 C, within 0.96 to 1.06 and 1.5 mV only at -40 C, so the ring
       misses this budget hot (``ring-linearity-hot``). Model ``cold_lock`` and ``relock`` at
       ss/125 C (1.86 and 0.76 us, same run) with the tap and count errors at their worst.
   * - G2
     - At 1.6 GHz/V the bands could not cover the corners.
     - serious
     - A chord of at least 2.0 GHz/V, band steps of 5.8 to 6 %, the trim centred on the measured
       spread.
     - Ring detail bench chord (``make ring-detail``) and ring bench steps and coverage at every
       corner and temperature.
   * - G3
     - A ring-driven prescaler bench cannot reach 6.5 GHz at ss or 3.5 GHz at ff.
     - serious
     - The buffer is driven from a source with the ring's output impedance, swept 3.0 to
       7.0 GHz, with one point from the ring.
     - ``presc`` runs the prescaler behind the ring itself, with the buffer and driver, in the
       band the run picks near 5 GHz (4.77 to 5.11 GHz), and drives the buffer from the ring's tabulated
       edges, levels, duty and output resistance (``bench/ring_source.inc``) from 3.0 to
       7.0 GHz, every corner at -40 and 125 C. Every point divides right: ``ring_errors`` 0,
       ``fmax_ghz`` 7 and ``fmin_ghz`` 3 (the sweep's ends), and ``mm_errors`` 0 over five
       seeds of 20 mV threshold offsets at 3.5 and 6.5 GHz, on the fo latches of F10 (commit
       3aa0e91, transistors, ``doc/failures.md``, section 31).
   * - G4
     - Power was printed by the settling run, whose ring is behavioural.
     - serious
     - ``inlock`` prints ``power_mw`` with every block on transistors.
     - ``inlock`` at tt: 2.71 mW, every block on transistors (CI's run of commit 4ec7fd3).
   * - G5
     - The compare runs alone could take half the CI budget.
     - serious
     - Each transistor run stops just past its response's peak, and ``.ci/run`` prints a CPU
       table.
     - The ``loop`` bench sizes each step's run from the linear loop, so that it ends just past
       the peak with a fifth to spare: 95 to 119 reference cycles after the phase step and 51 to
       59 after the ratio step. It took 31.3 CPU-minutes over the three corners, characterisation
       and model included (plan: 36), and ``.ci/run`` prints each bench's CPU-minutes (CI's run of
       commit 9dd6fde on a clean clone).

4. Review of the logic and model
================================

The landed logic, model and loop benches were read against revision 2.1, and each case was
worked by hand from the netlists, the logic and the model. The plan was fixed for each finding
(revision 2.2) and no limit was eased. Logic-bench figures below come from ``make logic`` at
commit d4a8fb2, which runs the RTL, Verilated, inside the C++ model with the parameter files in
``tests/cases/`` (model parameters from transistor block runs). Model figures come from
``signoff sim signoff/kayspreadsynth.toml model --corner ss --at temp=125`` at commit d4a8fb2,
and the figures marked *before* from the same tree with the logic of commit fc6e633.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - H2
     - A refresh in standby updated the tap only when its prediction was good and never moved
       the band, so a standby cooled from 125 C to -40 C exited about 15 % fast and relocked
       through the timeout and a full search (about 2.9 us).
     - blocking
     - A refresh whose tap falls outside codes 8 to 119 (0.22 to 0.48 V) steps the kept band
       one step toward the target and counts again, until the tap fits. At the bank's ends,
       under band override, or where a step would turn back, the tap is clamped to 8 or 119. A
       standby exit aborts a refresh at once and restores the band and tap from before it.
     - Logic-bench cases ``ring_0.90_in_standby`` and ``ring_1.10_in_standby`` (ring scaled
       after the entry refresh, exit after the next refresh, on the known ring and on the
       ss/125 C parameters): band steps of +1 and +2, and -1 and -1, no search, lock 114 cycles
       after the exit, and 100 ppm held from cycle 78 to 255 of the 300-cycle row with the
       divider ending each cycle at the programmed mean ratio (``make logic`` in CI's run of
       commit 784329d). ``exit_mid_band_step`` (band
       and tap restored at the exit edge) and ``refresh_bank_end`` (band 15 and tap 119, band 0
       and tap 8). The model bench's ``relock_us`` is the worst of relocks with no drift and with
       the ring scaled by 0.90 and 1.10 after the entry refresh: 0.570 to 0.933 us at every
       corner and temperature (model, commit 0cead96). With the refresh of commit fc6e633 the
       same runs gave 3.673 us (0.90) and 2.867 us (1.10) at ss/125 C.
   * - H3
     - The pump and detector came on together 3.3 ns before the prescaler's release, while the
       pump's up source needs 8 to 20 ns to recover, so the first corrections were lost or
       reversed.
     - serious
     - The pump is turned on at the start of the 22-cycle precharge with the detector off, and
       the detector one cycle before the release. The standby exit, whose filter is already at
       the kept tap, runs a 12-cycle wake step with the pump on and the detector off and
       releases 14 cycles after the exit, so the pump has run 43 ns at the first comparison.
       The model's recovery tables give 0.992 of the settled up current there at code 6 at
       ss/125 C and 0.940 at code 0.
     - Logic-bench cases ``no_pump_before_compare`` (pump on 23 cycles before the release on
       the cold path and 13 on the relock path, never under 20 ns, detector one cycle before,
       no pump charge while the prescaler is held) and ``override_short_path``, ``make logic``
       at commit 0cead96. The in-lock deck at ss/125 C with the sequencer's own enables (band,
       trim and tap overrides and a CTRL write, every block on transistors, commit 0b818e5):
       the first six comparisons, 33.5 to 58.7 degrees late, each pumped 20.6 to 33.3 fC up,
       and all twelve comparisons past 3 degrees had the right sign (``doc/failures.md``,
       section 12).
   * - H4
     - The precharge aimed at the spread's centre, while every release restarts the triangle
       at its top, 0.23 to 0.25 % above the aim through acquisition.
     - serious
     - The tap aims at the ratio the modulator starts from: 16 + 2/3 in spread mode, 16 or 17
       in integer mode, and the triangle's bottom with hold_bottom. The band search stays
       aimed at the spread's centre.
     - Logic-bench case ``precharge_aim``: taps 66, 62, 61, 80 and 83 against 65.6, 61.4, 60.9,
       80.6 and 82.6 for the top, the bottom at steps 291 and 326, and integer 16 and 17 (CI's
       run of commit 784329d).
       Model at ss/125 C: ``cold_lock`` 2.017 us (before 1.863 us), which missed the
       specification's 2 us, and ``relock`` 0.900 us (before 0.757 us). The ring's curve lies
       about 10 mV above its chord there, so the aim at the top starts the ring 0.45 % fast
       where the aim at the centre started it 0.21 % fast (``doc/failures.md``, section 12).
       The sequence of commit 74e8079 releases 33 cycles sooner on a cold lock and 18 on a
       relock, and gives ``cold_lock`` 1.867 us and ``relock`` 0.857 us there (``signoff sim
       signoff/kayspreadsynth.toml model --corner ss --at temp=125``, model). With the retimed
       prescaler release (K3) and a 22-cycle precharge, commit 0cead96 gives 1.900 us and
       0.933 us there, the worst of the nine points.
   * - H5
     - One clean window with an 8-cycle phase gate set lock and cleared the restart timer, so a
       ring pinned 0.5 % short slipped a cycle about every 200 reference cycles, showed lock,
       and never restarted or set cal_fail.
     - serious
     - Two phase lanes take turns, so every reference edge of each 32-cycle window is checked.
       Lock is set, and the restart timer cleared, only after three clean windows in a row.
       The 300-cycle timeout stays.
     - Logic-bench case ``ring_0.5pct_short`` (tt parameters, band 9 overridden, spread off,
       the ring scaled after the release to run 0.5 % short of 5.000 GHz at the pump's upper
       limit): cal_fail 300 cycles after the release and no lock in 3,000 cycles. The lock
       detect of commit fc6e633 sets lock in that case and never cal_fail. The cold-lock cases
       print lock at cycles 413, 445 and 413 of the enable at tt, ss and ff, beside 100 ppm held
       from cycles 481, 563 and 452 with the divider ending each cycle at the programmed mean
       ratio (``make logic`` in CI's run of commit 784329d).
   * - H1
     - The model fitted the precharge's time constant on vctrl, which sees about 0.4 of C1's
       residual, so it left 0.3 mV where C1 is 3 to 4 mV short after the 30-cycle precharge.
     - blocking
     - The characterisation reads C1's own node as well as vctrl and the model takes both time
       constants from it. The sequencer now holds the filter at the mid tap through the counts,
       so the final precharge starts within about 0.1 V of its tap.
     - The model bench's precharge deck (transistors, commit b0b4d06) gives C1's slow time
       constant as 4.4 ns (ff/-40 C) to 14.2 ns (ss/125 C), with vctrl at 0.24 to 0.31 of C1's
       residual. From 0 V, 30 cycles left C1 0.51 mV short at ss/125 C, not the 3 to 4 mV
       worked by hand. With the filter held at the mid tap through the counts, the 22-cycle
       precharge of commit 0cead96 leaves C1 0.66 mV and vctrl 0.94 mV off at ss/125 C, within
       the half-LSB tap error the model bench sweeps. ``cold_lock`` and ``relock`` at ss/125 C
       with the two-node fit: 1.867 and 0.870 us (commit b0b4d06), 1.900 and 0.933 us with the
       retimed release and the 22-cycle precharge (commit 0cead96), model.
   * - K1
     - The stretch row ``frac_jitter`` had no temperatures, so the model bench also ran at each
       corner's own temperature, twelve runs instead of nine.
     - minor
     - The locked limits give the row -40, 25 and 125 C, as the other model rows.
     - CI's run of commit 8b4d7c8 lists nine model runs (every corner at -40, 25 and 125 C) and
       nine for the planted fault ``trim_reversed``, 24.8 and 24.2 CPU-minutes, since the
       characterisation's ring decks carry the ring's real loads (``ci-cpu`` in
       ``signoff/pending``).
   * - K2
     - The swapped up/down fault reran the whole in-lock run, 22.5 CPU-minutes.
     - serious
     - The pump bench joins the sign-off with the row ``pump_sign``, which the fault targets.
     - The ``pump`` bench (``bench/pump_run.py``: bias, detector, pump and filter on
       transistors, wired as ``analog/pll.sp`` wires them, the reference 20 and 200 ps ahead
       and behind at vctrl 0.22, 0.35 and 0.48 V) gives ``sign_errors`` 0 of 24 at every corner
       at -40 and 125 C, with the smallest correction 0.46 fC (20 ps ahead, 0.22 V, ss/-40 C),
       at about 1 to 1.4 CPU-minutes a point (``signoff sim ... pump``, commit d6b73fc,
       transistors). The fault ``updn_swapped`` now targets ``pump_sign`` and gave 24 wrong
       signs of 24 at every point, 7.2 CPU-minutes against 12.3 on the in-lock run (CI's runs
       of commits 5283944 and 784329d).
   * - K3
     - A release 19 to 29 ps after a clk rise counts a first div cycle of 14 (15 with mc high).
     - serious
     - The prescaler retimes its release to the ring inside the block, its latency is modelled,
       and the cold-lock margin is won back in the sequence.
     - ``make presc-release`` (transistors, commit c0dda8f): no phase counts wrong at any of
       the six corner points, where the prescaler of commit 42da832 counted 1 to 3 phases
       wrong in a window 10 to 38 ps after a clk rise. The model's release waits for h's next
       fall from the ring's own edges, the characterisation counts from the releasing fall, and
       the start phase is swept over a whole h period. ``cold_lock`` 1.580 to 1.900 us and
       ``relock`` 0.570 to 0.933 us at every corner and temperature (model, commit 0cead96);
       the precharge was cut from 30 to 22 cycles to win back 30 ns at ss/125 C.
   * - K4
     - A first-order modulator's one-cycle error never holds a 100 ppm window.
     - decision
     - The lock rows keep the divider that ends each cycle at the programmed mean ratio, and the
       model prints the real divider's settled wander beside them.
     - ``wander_ppm`` at every model point: 882 to 1,203 ppm (model, commit 79e34fc, the same at
       commit 0cead96). The second-order modulator stays open (``mash-15-18``).
   * - K5
     - The model's pump deck read the up and down pulse currents up to 20 % apart at ff/-40 C
       against 0.8 to 1.4 % in DC.
     - serious
     - The pump was at fault. During an up pulse the down sink kept drawing from the replica's
       idle node, which fell about 15 mV, and the replica amplifier's 1.5 ns loop raised the up
       current from 82 to 96 uA within the pulse (tt/25 C, code 7). The pump now holds a
       full-size replica of its source and sink at vctrl, with a follower for the idle node
       (``doc/failures.md`` section 21). Both pulse readings wait for the pump to settle after
       each trim change (section 23).
     - The pump bench's pulse run reads a worst mismatch of 1.43 to 1.81 % at every corner at
       -40 and 125 C, where the pump of commit 04c0de8 gave 7.53 to 17.31 % (``signoff sim ...
       pump``, commits 263c3be and cfcf063, transistors). With the wider replica pair of commit
       e3bf1bc it reads -1.15 to +1.97 %. The model's pump
       deck, which now settles each code for three reference periods, fits up over down at
       +0.45 to +1.59 % at tt/25 C, ss/125 C and ff/-40 C (``signoff sim ... model``, commit
       3feee22, transistors).
