// ------------------------------------------------------------------------------------------
// loop_measure.cpp : loop bandwidth, margin, lock time and spread
// ------------------------------------------------------------------------------------------
#include "loop_measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

namespace {

const double kPi = 3.14159265358979323846;

void check_point(const LoopPoint &lp)
{
  auto bad = [](double v) { return !std::isfinite(v) || v <= 0; };
  if (bad(lp.icp) || bad(lp.kvco) || bad(lp.r) || bad(lp.c1) || bad(lp.ratio))
    throw std::runtime_error("loop point needs positive pump current, gain, R, C1 and ratio");
  if (!std::isfinite(lp.c2) || lp.c2 < 0 || !std::isfinite(lp.delay) || lp.delay < 0)
    throw std::runtime_error("loop point has a negative or garbled C2 or delay");
}

// First angular frequency above w_lo where pred turns true, refined by bisection in log w.
template <typename Pred>
double first_crossing(Pred pred, double w_lo, double w_hi, const char *what)
{
  if (pred(w_lo)) throw std::runtime_error(std::string(what) + " crossed below the scan");
  double a = w_lo, b = w_lo;
  for (;;) {
    b = a * 1.02;
    if (b > w_hi) throw std::runtime_error(std::string(what) + " not found in the scan");
    if (pred(b)) break;
    a = b;
  }
  for (int i = 0; i < 80; ++i) {
    double m = std::sqrt(a * b);
    if (pred(m)) b = m;
    else         a = m;
  }
  return std::sqrt(a * b);
}

}  // namespace

// ==========================================================================================
// Transfer functions
// ==========================================================================================
std::complex<double> filter_impedance(const LoopPoint &lp, double w)
{
  std::complex<double> s(0, w);
  std::complex<double> branch = lp.r + 1.0 / (s * lp.c1);
  if (lp.c2 == 0) return branch;
  std::complex<double> yc2 = s * lp.c2;
  return 1.0 / (yc2 + 1.0 / branch);
}

// Detector gain icp / 2pi, ring 2pi kvco / s, divider 1 / ratio, sampling delay.
std::complex<double> open_loop(const LoopPoint &lp, double w)
{
  std::complex<double> s(0, w);
  return lp.icp * lp.kvco * filter_impedance(lp, w) / (lp.ratio * s) * std::exp(-s * lp.delay);
}

std::complex<double> closed_loop(const LoopPoint &lp, double w)
{
  std::complex<double> g = open_loop(lp, w);
  return g / (1.0 + g);
}

double closed_loop_bandwidth_hz(const LoopPoint &lp)
{
  check_point(lp);
  double limit = 1 / std::sqrt(2.0);
  auto below   = [&](double w) { return std::abs(closed_loop(lp, w)) < limit; };
  double w_lo  = 2 * kPi * 1e2;
  double w_hi  = 2 * kPi * 1e11;
  return first_crossing(below, w_lo, w_hi, "closed-loop -3 dB point") / (2 * kPi);
}

double phase_margin_deg(const LoopPoint &lp)
{
  check_point(lp);
  auto below  = [&](double w) { return std::abs(open_loop(lp, w)) < 1; };
  double wc   = first_crossing(below, 2 * kPi * 1e2, 2 * kPi * 1e11, "open-loop crossover");
  double ph   = std::arg(open_loop(lp, wc)) * 180 / kPi;
  // The delay alone can wrap the angle past -180 degrees, so count whole turns from the
  // delay-free angle.
  LoopPoint nd = lp;
  nd.delay     = 0;
  double base  = std::arg(open_loop(nd, wc)) * 180 / kPi;
  double delay = wc * lp.delay * 180 / kPi;
  double want  = base - delay;
  while (ph - want > 180) ph -= 360;
  while (want - ph > 180) ph += 360;
  return 180 + ph;
}

// ==========================================================================================
// Lock time
// ==========================================================================================
namespace {

void check_samples(const std::vector<RefSample> &samples)
{
  if (samples.size() < 2) throw std::runtime_error("too few reference samples");
  for (size_t k = 0; k < samples.size(); ++k) {
    const RefSample &s = samples[k];
    if (!std::isfinite(s.time) || !std::isfinite(s.ring_phase) || !std::isfinite(s.ratio))
      throw std::runtime_error("garbled reference sample");
    if (k > 0 && !(s.time > samples[k - 1].time))
      throw std::runtime_error("reference samples out of order");
    if (s.released && !(s.ratio > 1))
      throw std::runtime_error("released sample without a programmed ratio");
  }
}

// Ring cycles per reference cycle over [k, k + window) against the mean programmed ratio,
// or NaN while the divider is held.
double window_error(const std::vector<RefSample> &samples, size_t k, int window)
{
  double ratio = 0;
  for (int i = 0; i <= window; ++i) {
    if (!samples[k + i].released) return NAN;
    if (i < window) ratio += samples[k + i].ratio;
  }
  ratio /= window;
  double cycles = (samples[k + window].ring_phase - samples[k].ring_phase) / window;
  return cycles / ratio - 1;
}

}  // namespace

double lock_time(const std::vector<RefSample> &samples, double t_start, double tol_ppm,
                 int window, int hold)
{
  check_samples(samples);
  if (window < 1 || hold < 1 || !(tol_ppm > 0))
    throw std::runtime_error("lock time needs a window, a hold and a tolerance");
  size_t first = 0;
  while (first < samples.size() && samples[first].time < t_start) ++first;
  if (first + window >= samples.size()) throw std::runtime_error("no samples after the start");

  long   last_out = -1;
  size_t n_win    = samples.size() - window - first;
  for (size_t j = 0; j < n_win; ++j) {
    double e = window_error(samples, first + j, window);
    if (!(std::fabs(e) * 1e6 <= tol_ppm)) last_out = static_cast<long>(j);
  }
  long inside = static_cast<long>(n_win) - 1 - last_out;
  if (inside < hold)
    throw std::runtime_error("frequency not held inside the band at the end of the run");
  size_t end = first + static_cast<size_t>(last_out + 1) + static_cast<size_t>(window) - 1;
  if (last_out < 0) end = first;
  return samples[end].time - t_start;
}

// ==========================================================================================
// Peak down-spread
// ==========================================================================================
double peak_spread_pct(const std::vector<RefSample> &samples, int window, int span)
{
  check_samples(samples);
  if (window < 1 || span < window) throw std::runtime_error("spread needs a window and a span");
  size_t first = 0;
  while (first < samples.size() && !samples[first].released) ++first;
  if (first + static_cast<size_t>(span) >= samples.size())
    throw std::runtime_error("run shorter than the spread span");
  double fmax = 0, fmin = INFINITY;
  for (size_t k = first; k + window <= first + span; k += window) {
    for (int i = 0; i <= window; ++i)
      if (!samples[k + i].released) throw std::runtime_error("divider held during the spread");
    double f = (samples[k + window].ring_phase - samples[k].ring_phase) /
               (samples[k + window].time - samples[k].time);
    fmax = std::max(fmax, f);
    fmin = std::min(fmin, f);
  }
  if (!(fmax > 0)) throw std::runtime_error("ring stopped during the spread");
  return (fmax - fmin) / fmax * 100;
}

// ==========================================================================================
// One-cycle frequency error
// ==========================================================================================
double one_cycle_error_ppm(const std::vector<RefSample> &samples, int span)
{
  check_samples(samples);
  if (span < 1) throw std::runtime_error("one-cycle error needs a span");
  size_t first = 0;
  while (first < samples.size() && !samples[first].released) ++first;
  if (first + static_cast<size_t>(span) >= samples.size())
    throw std::runtime_error("run shorter than the one-cycle error's span");
  double worst = 0;
  for (size_t k = first; k < first + static_cast<size_t>(span); ++k) {
    if (!samples[k].released || !samples[k + 1].released)
      throw std::runtime_error("divider held during the one-cycle error's span");
    double e = (samples[k + 1].ring_phase - samples[k].ring_phase) / samples[k].ratio - 1;
    worst    = std::max(worst, std::fabs(e) * 1e6);
  }
  return worst;
}

// ==========================================================================================
// Worst case
// ==========================================================================================
size_t worst_index(const std::vector<double> &values, Worst how, double centre)
{
  if (values.empty()) throw std::runtime_error("no values to pick the worst from");
  size_t best = 0;
  auto badness = [&](double v) {
    switch (how) {
      case Worst::kLargest:      return v;
      case Worst::kSmallest:     return -v;
      case Worst::kFarthestFrom: return std::fabs(v - centre);
    }
    return v;
  };
  for (size_t i = 0; i < values.size(); ++i) {
    if (!std::isfinite(values[i])) throw std::runtime_error("garbled value in a worst pick");
    if (badness(values[i]) > badness(values[best])) best = i;
  }
  return best;
}

}  // namespace pll
