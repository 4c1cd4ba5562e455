// ------------------------------------------------------------------------------------------
// loop_measure.hpp : loop bandwidth, margin, lock time and spread
// ------------------------------------------------------------------------------------------
#pragma once

#include <complex>
#include <cstddef>
#include <string>
#include <vector>

#include "pll_model.hpp"

namespace pll {

// ==========================================================================================
// Linearised loop
// ==========================================================================================
// Pump current in A, ring gain in Hz/V, filter in ohm and F, delay in s. c2 may be zero.
struct LoopPoint {
  double icp   = 0;
  double kvco  = 0;
  double r     = 0;
  double c1    = 0;
  double c2    = 0;
  double ratio = 0;
  double delay = 0;
};

std::complex<double> filter_impedance(const LoopPoint &lp, double w);
std::complex<double> open_loop(const LoopPoint &lp, double w);
std::complex<double> closed_loop(const LoopPoint &lp, double w);

// Both throw std::runtime_error on a point that is not a valid loop or has no crossing.
double closed_loop_bandwidth_hz(const LoopPoint &lp);
double phase_margin_deg(const LoopPoint &lp);

// ==========================================================================================
// Time-domain figures from reference-edge samples
// ==========================================================================================
// Ring frequency averaged over `window` reference cycles, against the programmed ratio.
// Returns the time from t_start to the end of the last window outside +-tol_ppm. Throws when
// the samples are missing, out of order, or the run never stays inside for `hold` windows.
double lock_time(const std::vector<RefSample> &samples, double t_start, double tol_ppm,
                 int window, int hold);

// Peak down-spread in % from the released samples, windows of `window` reference cycles over
// at least `span` cycles.
double peak_spread_pct(const std::vector<RefSample> &samples, int window, int span);

// Worst one-cycle frequency error in ppm, each reference cycle's ring cycles against the
// programmed ratio of its div cycle, over `span` cycles from the first released sample.
// Throws on missing or garbled samples, or a divider held within the span.
double one_cycle_error_ppm(const std::vector<RefSample> &samples, int span);

// ==========================================================================================
// Worst case
// ==========================================================================================
enum class Worst { kLargest, kSmallest, kFarthestFrom };

// Index of the worst value. kFarthestFrom measures the distance from centre.
size_t worst_index(const std::vector<double> &values, Worst how, double centre = 0);

}  // namespace pll
