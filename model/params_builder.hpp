// ------------------------------------------------------------------------------------------
// params_builder.hpp : block parameters from the block decks' figures
// ------------------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "pll_model.hpp"

namespace pll {

// Precharge time constant that leaves `residual` of a step `step` after `time`.
double precharge_tau(double step, double residual, double time);

// Precharge switches from the filter's slow mode. Rows are "time vctrl_residual
// c1_residual": C1's residual between the last two rows with both above `floor` gives the
// time constant tau, and the ratio k of the two residuals at the last gives the mode's
// shape. The fast mode must have gone by then. With the residuals relative to vpre,
//   g1 = C1 / tau - (1 - k) / R  onto C1,   g2 = (1 - k) / (R k) + C2 / tau  onto vctrl.
// Throws when fewer than two rows lie above the floor, the residuals change sign, or a
// conductance comes out not positive.
struct PrechargeFit {
  double tau     = 0;
  double share   = 0;    // k, vctrl's residual over C1's
  double r_pchg1 = 0;
  double r_pchg2 = 0;
};
PrechargeFit precharge_fit(const std::vector<std::vector<double>> &rows, double r, double c1,
                           double c2, double floor);

// Pump currents from three cycles of charge q and up and dn widths, with a fixed charge
// q0 a cycle: q = i_up wu - i_dn wd + q0. Throws when the widths cannot separate them.
struct PumpFit {
  double i_up   = 0;
  double i_dn   = 0;
  double charge = 0;
};
PumpFit pump_fit(const double q[3], const double wu[3], const double wd[3]);

// The same fit with no sign check, for a pump driven past its limits
PumpFit pump_solve(const double q[3], const double wu[3], const double wd[3]);

// Output limit from currents at ascending vctrl levels: the level, linear between two
// levels, where the current has fallen to half its value at `mid`, searching up from mid
// (up = true) or down. Throws when the levels never reach half or lack mid.
double pump_limit(const std::vector<double> &v, const std::vector<double> &i, double mid, bool up);

// Prescaler numbers from the first div edge after a release
struct PrescalerFit {
  int    first   = 0;    // ring edges from release to the edge that gives d1
  double latency = 0;    // d1 after that edge
};
PrescalerFit prescaler_fit(double first_clk, double period, double d1);

// Lines "vpre_code K V" (codes 0, each single bit, 3 and 96), "vcal K V", "vcal_res R", "filter R CTOT C2",
// "pchg_residual T VCTRL C1" (vctrl and C1 less vpre),
// "pulse CODE CYCLE Q WU WD" (three cycles a code), "limit_up V CYCLE Q WU WD" and
// "limit_down V CYCLE Q WU WD" (three cycles a level), "presc_run1 TREL C0 T D1 D2",
// "presc_run2 CYCLES E1 E2 E3", "ring BAND V F" (mid tap) and "curve BAND V F". Throws on a missing, repeated or
// garbled figure, or on a prescaler that does not divide by 16 and 17 as driven.
BlockParams build_params(const std::string &text, const std::string &source, double fref,
                         double vdd);

}  // namespace pll
