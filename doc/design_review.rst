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
reading of the plan later gave five more cases (C1 to C5).

The table below gives each case, its severity, the fix and the run that covers it. A run marked
*waiting* belongs to a part that is not built yet and stands in ``signoff/pending``.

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
     - ``bench/cal.sp`` (bias, pump, filter, ring and buffer on transistors). ``signoff sim ... cal --corner tt`` gives the gate within 0.22 mV of each tap 4 reference cycles after ``csel`` changes (``gate_err_mv``). The calibration sequence at ss/125 C and ff/-40 C with C1 at release: *waiting* (sequencer). Model bandwidth: *waiting* (model).
   * - R2
     - Nothing aligned the divider's restart to the reference, and an 8-tap precharge left
       +-21 mV, so relock took 1.2 to 1.5 us at ss.
     - blocking
     - The prescaler is held in reset and released just after a reference edge, and ``vpre``
       is a 5-bit tap (+-4.7 mV).
     - The loop bench releases the prescaler just after a reference edge (``phase0_deg`` printed). The model
       rows ``relock`` and ``cold_lock`` with the start phase and tap error swept: *waiting*
       (model).
   * - R3
     - 48-cycle counts over a 5.3 % band gave +-9.4 % slope error.
     - serious
     - Bands span 10 % and trim counts last 80 cycles (about 58 counts apart).
     - Logic bench case with a known ring gain and swept gate phase: *waiting* (logic bench).
   * - R4
     - The two-point chord missed the local ring gain by 0.29 to 1.42x.
     - serious
     - Low, mid and high counts give a parabola whose slope at the predicted lock voltage sets
       the trim. Geometric 3-bit trim over at least 2.2:1.
     - Ring bench prints the local-to-chord slope ratio (``slope_ratio_min`` and ``slope_ratio_max``, 0.38 to 1.26 over the seven corner and temperature points). Model bandwidth at both ends
       of the window: *waiting* (model).
   * - R5
     - A 25 % band overlap left the lock point outside the pump's window.
     - blocking
     - Bands span at least 10 % and lie at most 4 % apart. The search aims at the spread's
       centre, and moves one band when a predicted lock voltage lies outside 0.22 to 0.48 V.
       The specification's 25 % overlap row stands.
     - Ring bench band step and overlap (``overlap_min`` 0.35 to 0.63 meets the row. The band step is 4.2 to 8.9 %, not the plan's 4 %, because the ring's speed spreads 2.1 times over the corners, and stands in ``signoff/pending`` as ``band-step-4pct``). Model runs between bands, over a triangle,
       through integer changes and a temperature ramp: *waiting* (model).
   * - R6
     - Standby stopped the prescaler and tripped loss of lock, so relock became a cold lock.
     - serious
     - Lock detect is cleared in standby and re-armed after the first clean window. A search
       restarts only after 300 cycles without lock.
     - Logic bench standby case and model relock: *waiting* (logic bench, model).
   * - R7
     - A failed calibration or a band override looped forever.
     - serious
     - Sticky failure flag, nearest band held, filter parked, no retry before the next enable.
       The divide-by-2 must reach the ring's top band.
     - Logic bench cases "ring 2 % slow" and "band 15 overridden at ff": *waiting*. Prescaler
       bench prints the divide-by-2's highest frequency (``div2_fmax_ghz`` reaches the 10 GHz top of its grid at five corner and temperature points, against a top band of at most 8.66 GHz at ff/-40 C).
   * - R8
     - Transistor loop runs could not meet a 10-minute cap.
     - serious
     - Settling runs use a 4 ps maximum step and print their step count and wall time. The
       two-run form replaces a run only beyond 30 minutes a corner.
     - ``make loop CORNER=ss`` timed: 40 reference cycles at ss took 42,754 steps in 565 s of wall time, 13.2 ms a step, before the last change to the logic. The settling run (150 cycles after release) took 136,036 steps and 1,645 s at tt alone, and 1,864 to 1,892 s at ss and tt with six other runs sharing the machine, so it sits at the 30-minute line. The fast corner steps at 3 ps and took 180,731 steps in 2,391 s. The two-run form is not built yet (``two-run-loop`` in ``signoff/pending``), and the transistor loop runs whole at each corner.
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
     - Logic bench case with the kept band out of reach: *waiting* (sequencer, logic bench).
   * - C3
     - The ``vpre`` tap chosen at calibration is stale after drift, so relock starts up to
       30,000 ppm off and misses 1 us at ss.
     - serious
     - At standby entry, and periodically in standby, the ring and divide-by-2 run briefly,
       the counts at the ``vcal`` taps are taken again and the kept tap is updated.
     - Model relock case with drift after calibration: *waiting* (sequencer, model).
   * - C4
     - The mid-point of the slope fit came from a 16-cycle search count (0.75 %), which moves
       the fitted slope by up to 15 %.
     - serious
     - The mid point is counted again for 80 cycles in the chosen band, inside the cold-lock
       margin.
     - Logic bench case with the count phase swept: *waiting* (trim logic, logic bench).
   * - C5
     - The counter clock was to be timed at 2.5 GHz, while the ring can run at 5.8 GHz during a
       search (345 ps on ``cnt_clk``).
     - serious
     - ``cnt_clk`` is constrained at each timing corner to half the ring's highest measured
       top-band frequency at ``vcal`` high.
     - Flow slack rows: *waiting* (flow).
