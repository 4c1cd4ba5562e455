// ------------------------------------------------------------------------------------------------
// step_guard.va : time-step bound around each reference edge
// ------------------------------------------------------------------------------------------------
// The transistor detector stops ngspice when a step of 10 ps or more meets its switching. The
// bound holds the step at hfine inside each window around a reference edge and frees it to hfar
// between windows, without the breakpoints and first-order restarts of a source's corners. The
// window opens 0.5 ps after its start, so the step that lands on the start's breakpoint is kept.
// From edge moved on the windows are before3 and after3, wide enough for a reference that
// has been stepped late and a div edge that follows it. Before tstart and from tfine on the
// step is hfine throughout, for runs whose ring is on transistors.
`include "disciplines.vams"

module step_guard(anchor);
    inout anchor;
    electrical anchor;

    parameter real    tref    = 3.333333333e-9;
    parameter real    hfine   = 5e-12;
    parameter real    hfar    = 200e-12;
    parameter real    before1 = 250e-12;
    parameter real    after1  = 800e-12;
    parameter real    before2 = 200e-12;
    parameter real    after2  = 450e-12;
    parameter integer settled = 110;
    parameter real    before3 = 200e-12;
    parameter real    after3  = 1000e-12;
    parameter integer moved   = 1000000000;
    parameter real    tstart  = 0;
    parameter real    tfine   = 1;

    real t, k, last, next, step;

    analog begin
        t    = $abstime;
        k    = floor(t / tref - 0.5);
        last = (k + 0.5) * tref;
        next = last + tref;
        step = hfar;

        if (t < tstart || t > tfine + 0.5e-12)
            step = hfine;

        // edge k at (k + 0.5) tref
        if (t - last <= ((k < settled) ? after1 : ((k < moved) ? after2 : after3)))
            step = hfine;
        if (next - t < ((k + 1 < settled) ? before1 : ((k + 1 < moved) ? before2 : before3)) - 0.5e-12)
            step = hfine;

        $bound_step(step);
    end
endmodule
