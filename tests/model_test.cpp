// ------------------------------------------------------------------------------------------
// model_test.cpp : known-answer tests of the loop model and its figures
// ------------------------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_measure.hpp"
#include "params_builder.hpp"
#include "pll_model.hpp"

using namespace pll;

namespace {

const double kPi   = 3.14159265358979323846;
const double kFref = 300e6;
const double kTref = 1 / kFref;
const double kN    = 50.0 / 3.0;

int g_passed = 0;
int g_failed = 0;

void expect(bool ok, const std::string &name, const std::string &detail = "")
{
  if (ok) {
    ++g_passed;
  } else {
    ++g_failed;
    std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
  }
}

void expect_near(double got, double want, double rel, const std::string &name)
{
  char buf[128];
  std::snprintf(buf, sizeof buf, "got %.6g want %.6g", got, want);
  expect(std::isfinite(got) && std::fabs(got - want) <= rel * std::fabs(want), name, buf);
}

void expect_throw(const std::function<void()> &fn, const std::string &name)
{
  bool threw = false;
  try {
    fn();
  } catch (const std::exception &) {
    threw = true;
  }
  expect(threw, name, "no error raised");
}

// ==========================================================================================
// Two-pole precharge
// ==========================================================================================
// Switches chosen so that the filter's slow mode has a 21 ns time constant with vctrl's
// residual 0.4 of C1's: g1 = C1 / tau - 0.6 / R and g2 = 0.6 / (0.4 R) + C2 / tau.
const double kPreR   = 1900;
const double kPreC1  = 120e-12;
const double kPreC2  = 6e-12;
const double kPreTau = 21e-9;
const double kPreG1  = kPreC1 / kPreTau - 0.6 / kPreR;
const double kPreG2  = 0.6 / (0.4 * kPreR) + kPreC2 / kPreTau;

// Residuals (vctrl, C1) against the tap after `time`, both nodes starting at `start`, by
// fourth-order Runge-Kutta in 1 ps steps.
std::pair<double, double> precharge_residuals(double start, double time)
{
  auto slope = [](double e2, double e1, double *d2, double *d1) {
    *d2 = ((e1 - e2) / kPreR - kPreG2 * e2) / kPreC2;
    *d1 = ((e2 - e1) / kPreR - kPreG1 * e1) / kPreC1;
  };
  double e2 = start, e1 = start, h = 1e-12;
  long   n  = std::lround(time / h);
  for (long i = 0; i < n; ++i) {
    double a2, a1, b2, b1, c2, c1, d2, d1;
    slope(e2, e1, &a2, &a1);
    slope(e2 + 0.5 * h * a2, e1 + 0.5 * h * a1, &b2, &b1);
    slope(e2 + 0.5 * h * b2, e1 + 0.5 * h * b1, &c2, &c1);
    slope(e2 + h * c2, e1 + h * c1, &d2, &d1);
    e2 += h * (a2 + 2 * b2 + 2 * c2 + d2) / 6;
    e1 += h * (a1 + 2 * b1 + 2 * c1 + d1) / 6;
  }
  return {e2, e1};
}

// ==========================================================================================
// Linearised loop
// ==========================================================================================
// With C2 = 0 and no delay the loop is the classic second-order type II, whose -3 dB point
// and margin have closed forms.
LoopPoint second_order()
{
  LoopPoint lp;
  lp.icp   = 60e-6;
  lp.kvco  = 2.5e9;
  lp.r     = 1900;
  lp.c1    = 120e-12;
  lp.c2    = 0;
  lp.ratio = kN;
  lp.delay = 0;
  return lp;
}

void test_second_order()
{
  LoopPoint lp = second_order();
  double k    = lp.icp * lp.kvco / (lp.ratio * lp.c1);
  double tau  = lp.r * lp.c1;
  double wn   = std::sqrt(k);
  double zeta = tau * wn / 2;
  double a    = 1 + 2 * zeta * zeta;
  double w3   = wn * std::sqrt(a + std::sqrt(a * a + 1));
  expect_near(closed_loop_bandwidth_hz(lp), w3 / (2 * kPi), 1e-4, "bandwidth second order");

  double x  = (k * k * tau * tau + std::sqrt(std::pow(k * tau, 4) + 4 * k * k)) / 2;
  double wc = std::sqrt(x);
  double pm = std::atan(wc * tau) * 180 / kPi;
  expect_near(phase_margin_deg(lp), pm, 1e-4, "margin second order");

  // A quarter of the pump current must move the answer well past a tolerance of 1e-4
  LoopPoint quarter = lp;
  quarter.icp /= 4;
  expect(std::fabs(closed_loop_bandwidth_hz(quarter) / (w3 / (2 * kPi)) - 1) > 0.3,
         "bandwidth follows pump current");

  // The sampling delay lowers the margin by wc * delay at the same crossover
  LoopPoint delayed = lp;
  delayed.delay     = kTref / 2;
  expect_near(phase_margin_deg(delayed), pm - wc * delayed.delay * 180 / kPi, 1e-4,
              "margin less the sampling delay");
}

void test_third_order()
{
  LoopPoint lp = second_order();
  lp.c2        = 6e-12;
  lp.delay     = kTref / 2;
  double kp    = lp.icp * lp.kvco / (lp.ratio * (lp.c1 + lp.c2));
  double tz    = lp.r * lp.c1;
  double tp    = lp.r * lp.c1 * lp.c2 / (lp.c1 + lp.c2);

  // crossover from |G|^2 = 1 by bisection on w^2
  double lo = 1e10, hi = 1e18;
  for (int i = 0; i < 200; ++i) {
    double x = std::sqrt(lo * hi);
    if (x * x * (1 + x * tp * tp) > kp * kp * (1 + x * tz * tz)) hi = x;
    else                                                         lo = x;
  }
  double wc = std::sqrt(std::sqrt(lo * hi));
  double pm = (std::atan(wc * tz) - std::atan(wc * tp) - wc * lp.delay) * 180 / kPi;
  expect_near(phase_margin_deg(lp), pm, 1e-4, "margin third order with delay");

  // The architecture's example loop: 75 uA, 2 GHz/V, 1.9 k, 120 p, 6 p gives about 4 MHz
  LoopPoint plan = lp;
  plan.icp       = 75e-6;
  plan.kvco      = 2.0e9;
  double bw      = closed_loop_bandwidth_hz(plan);
  expect(bw > 3.6e6 && bw < 4.4e6, "plan loop near 4 MHz", std::to_string(bw));

  // closed loop is unity at low frequency and falls with the gain taken away
  expect_near(std::abs(closed_loop(lp, 2 * kPi * 1e3)), 1.0, 1e-3, "closed loop unity in band");
  expect(std::abs(closed_loop(lp, 2 * kPi * 100e6)) < 0.1, "closed loop falls out of band");
}

void test_loop_errors()
{
  LoopPoint lp = second_order();
  lp.icp       = 0;
  expect_throw([&] { closed_loop_bandwidth_hz(lp); }, "zero pump current fails");
  lp       = second_order();
  lp.kvco  = -2.5e9;
  expect_throw([&] { phase_margin_deg(lp); }, "negative gain fails");
  lp       = second_order();
  lp.c1    = NAN;
  expect_throw([&] { closed_loop_bandwidth_hz(lp); }, "garbled C1 fails");
  lp       = second_order();
  lp.delay = -1e-9;
  expect_throw([&] { phase_margin_deg(lp); }, "negative delay fails");
}

// ==========================================================================================
// Lock time
// ==========================================================================================
// Frequency error e0 exp(-t / tau) from the first sample. Over reference cycle k the mean
// error is e0 tau / T (exp(-k T / tau) - exp(-(k + 1) T / tau)).
std::vector<RefSample> decaying(double e0, double tau, int cycles, int start_held)
{
  std::vector<RefSample> s;
  double phase = 0;
  for (int k = 0; k <= cycles; ++k) {
    RefSample r;
    r.time       = k * kTref;
    r.ring_phase = phase;
    r.released   = k >= start_held;
    r.ratio      = r.released ? kN : 0;
    s.push_back(r);
    double mean = e0 * tau / kTref * (std::exp(-k * kTref / tau) - std::exp(-(k + 1) * kTref / tau));
    phase += kN * (1 + mean);
  }
  return s;
}

double expected_lock(double e0, double tau, double tol)
{
  int last = -1;
  for (int k = 0; k < 100000; ++k) {
    double mean = std::fabs(e0) * tau / kTref * std::exp(-k * kTref / tau) *
                  (1 - std::exp(-kTref / tau));
    if (mean > tol) last = k;
  }
  return (last + 1) * kTref;
}

void test_lock_time()
{
  double tau = 200e-9;
  for (double e0 : {3e-3, -3e-3}) {
    std::vector<RefSample> s = decaying(e0, tau, 2000, 0);
    std::string sign = e0 > 0 ? "fast start" : "slow start";
    expect_near(lock_time(s, 0, 100, 1, 32), expected_lock(e0, tau, 100e-6), 1e-9,
                "lock time " + sign);
  }

  // doubling the decay time must double the answer
  std::vector<RefSample> slow = decaying(3e-3, 2 * tau, 4000, 0);
  expect_near(lock_time(slow, 0, 100, 1, 32), expected_lock(3e-3, 2 * tau, 100e-6), 1e-9,
              "lock time slow decay");

  // an excursion after the first entry counts, since the figure is the last exit
  std::vector<RefSample> s = decaying(3e-3, tau, 2000, 0);
  for (size_t k = 1500; k < s.size(); ++k) s[k].ring_phase += 0.01;
  expect_near(lock_time(s, 0, 100, 1, 32), 1500 * kTref, 1e-9, "lock time last exit");

  // held divider counts as outside, measured from a later start
  std::vector<RefSample> held = decaying(0, tau, 1000, 100);
  expect_near(lock_time(held, 10 * kTref, 100, 1, 32), 90 * kTref, 1e-9, "lock time held divider");

  // a programmed ratio 1 % off is out of band, whatever the counted ratio
  std::vector<RefSample> wrong = decaying(0, tau, 1000, 0);
  for (auto &r : wrong) r.ratio = kN * 1.01;
  expect_throw([&] { lock_time(wrong, 0, 100, 1, 32); }, "wrong ratio never locks");

  expect_throw([&] { lock_time({}, 0, 100, 1, 32); }, "empty samples fail");
  std::vector<RefSample> garbled = decaying(3e-3, tau, 2000, 0);
  garbled[700].ring_phase = NAN;
  expect_throw([&] { lock_time(garbled, 0, 100, 1, 32); }, "garbled sample fails");
  std::vector<RefSample> order = decaying(3e-3, tau, 2000, 0);
  order[700].time = order[600].time;
  expect_throw([&] { lock_time(order, 0, 100, 1, 32); }, "samples out of order fail");
  std::vector<RefSample> never = decaying(3e-2, 20e-6, 2000, 0);
  expect_throw([&] { lock_time(never, 0, 100, 1, 32); }, "unsettled run fails");
}

// ==========================================================================================
// Peak down-spread
// ==========================================================================================
std::vector<RefSample> triangle(double depth, bool start_top, int cycles)
{
  std::vector<RefSample> s;
  double phase = 0;
  for (int k = 0; k <= cycles; ++k) {
    RefSample r;
    r.time       = k * kTref;
    r.ring_phase = phase;
    r.released   = true;
    r.ratio      = kN;
    s.push_back(r);
    int    m   = (k + (start_top ? 0 : 4800)) % 9600;
    double tri = (m <= 4800 ? m : 9600 - m) / 4800.0;
    phase += kN * (1 - depth * tri);
  }
  return s;
}

void test_spread()
{
  expect_near(peak_spread_pct(triangle(0.005, true, 9700), 48, 9600), 0.5, 0.01,
              "spread from the top");
  expect_near(peak_spread_pct(triangle(0.005, false, 9700), 48, 9600), 0.5, 0.01,
              "spread from the bottom");
  expect_near(peak_spread_pct(triangle(0.0025, true, 9700), 48, 9600), 0.25, 0.01,
              "spread half depth");
  expect_throw([&] { peak_spread_pct(triangle(0.005, true, 5000), 48, 9600); },
               "spread run too short fails");
  std::vector<RefSample> garbled = triangle(0.005, true, 9700);
  garbled[300].time = NAN;
  expect_throw([&] { peak_spread_pct(garbled, 48, 9600); }, "spread garbled sample fails");
}

// ==========================================================================================
// One-cycle frequency error
// ==========================================================================================
// Ten held samples, then released ones whose ratio steps between 16 and 17 and whose ring
// gains ratio (1 + e) a cycle, e set at chosen cycles and 0 elsewhere.
std::vector<RefSample> one_cycle_run(const std::vector<std::pair<int, double>> &errors, int n)
{
  std::vector<RefSample> s;
  double phase = 0;
  for (int k = 0; k < 10 + n; ++k) {
    RefSample r;
    r.time       = k * kTref;
    r.ring_phase = phase;
    r.released   = k >= 10;
    r.ratio      = r.released ? (k % 3 == 0 ? 17.0 : 16.0) : 0;
    double e     = 0;
    for (const auto &at : errors)
      if (k - 10 == at.first) e = at.second;
    phase += r.released ? r.ratio * (1 + e) : 16.5;
    s.push_back(r);
  }
  return s;
}

void test_one_cycle_error()
{
  expect_near(one_cycle_error_ppm(one_cycle_run({{50, 300e-6}, {120, -700e-6}}, 300), 200), 700,
              1e-6, "one-cycle error, larger negative second");
  expect_near(one_cycle_error_ppm(one_cycle_run({{50, -700e-6}, {120, 300e-6}}, 300), 200), 700,
              1e-6, "one-cycle error, larger negative first");
  expect_near(one_cycle_error_ppm(one_cycle_run({{50, 900e-6}, {120, -400e-6}}, 300), 200), 900,
              1e-6, "one-cycle error, larger positive first");
  expect_near(one_cycle_error_ppm(one_cycle_run({{50, -400e-6}, {120, 900e-6}}, 300), 200), 900,
              1e-6, "one-cycle error, larger positive second");
  expect_near(one_cycle_error_ppm(one_cycle_run({{50, 250e-6}, {250, 2000e-6}}, 300), 200), 250,
              1e-6, "one-cycle error past the span ignored");
  expect(one_cycle_error_ppm(one_cycle_run({}, 300), 200) < 1e-6, "one-cycle error none");
  expect_throw([] { one_cycle_error_ppm({}, 200); }, "one-cycle error, no samples fails");
  expect_throw([] { one_cycle_error_ppm(one_cycle_run({}, 150), 200); },
               "one-cycle error, run too short fails");
  std::vector<RefSample> garbled = one_cycle_run({{50, 300e-6}}, 300);
  garbled[80].ring_phase = NAN;
  expect_throw([&] { one_cycle_error_ppm(garbled, 200); }, "one-cycle error, garbled sample fails");
  std::vector<RefSample> held = one_cycle_run({}, 300);
  held[100].released = false;
  held[100].ratio    = 0;
  expect_throw([&] { one_cycle_error_ppm(held, 200); }, "one-cycle error, divider held fails");
}

// ==========================================================================================
// Worst pick
// ==========================================================================================
void test_worst()
{
  expect(worst_index({3.2, 4.9}, Worst::kFarthestFrom, 4.0) == 1, "farthest, high second");
  expect(worst_index({4.9, 3.2}, Worst::kFarthestFrom, 4.0) == 0, "farthest, high first");
  expect(worst_index({3.05, 4.9}, Worst::kFarthestFrom, 4.0) == 0, "farthest, low first");
  expect(worst_index({1.2, 1.7}, Worst::kLargest) == 1, "largest second");
  expect(worst_index({1.7, 1.2}, Worst::kLargest) == 0, "largest first");
  expect(worst_index({61, 57}, Worst::kSmallest) == 1, "smallest second");
  expect(worst_index({57, 61}, Worst::kSmallest) == 0, "smallest first");
  expect_throw([] { worst_index({}, Worst::kLargest); }, "empty worst pick fails");
  expect_throw([] { worst_index({1.0, NAN}, Worst::kLargest); }, "garbled worst pick fails");
}

// ==========================================================================================
// Block parameters
// ==========================================================================================
// Ring curve f = f0 (1 + 0.5 (v - 0.35) - 0.2 (v - 0.35)^2), known slope
std::string params_text(int first_band_points)
{
  std::ostringstream t;
  t.precision(10);
  t << "source = test\nfref = 300e6\nvdd = 0.7\nr_filter = 1900\nc1 = 120e-12\nc2 = 6e-12\n"
    << "r_pchg1 = 300\nr_pchg2 = 6000\nvctrl_min = 0.06\nvctrl_max = 0.62\n"
    << "pfd_reset_delay = 40e-12\npresc_latency = 60e-12\n"
    << "recovery_time = 0 1e-9\nrecovery_up_0 = 1 1\nrecovery_dn_0 = 1 1\n"
    << "recovery_up_7 = 1 1\nrecovery_dn_7 = 1 1\n"
    << "presc_first = 17\nmc_sample_cycles = 6.5\nvcal_low = 0.2\nvcal_mid = 0.35\n"
    << "vcal_high = 0.5\n";
  for (int k = 0; k < 8; ++k) t << "i_up_" << k << " = " << 36e-6 * std::pow(1.12, k) << "\n";
  for (int k = 0; k < 8; ++k) t << "i_dn_" << k << " = " << 37e-6 * std::pow(1.12, k) << "\n";
  for (int b = 0; b < 16; ++b) {
    double f0 = 3.6e9 * std::pow(1.06, b);
    t << "ring_" << (b < 10 ? "0" : "") << b << " =";
    int points = (b == 6 || b == 7) ? 7 : (b == 0 ? first_band_points : 1);
    for (int i = 0; i < points; ++i) {
      double v = points == 1 ? 0.35 : 0.2 + 0.3 * i / (points - 1);
      t << " " << v << " " << f0 * (1 + 0.5 * (v - 0.35) - 0.2 * (v - 0.35) * (v - 0.35));
    }
    t << "\n";
  }
  for (int k = 0; k < 128; ++k)
    t << "vpre_" << (k < 10 ? "00" : (k < 100 ? "0" : "")) << k << " = " << 0.2 + 0.3 * k / 127
      << "\n";
  return t.str();
}

void test_params()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  expect_near(p.pump_current(3), 36.5e-6 * std::pow(1.12, 3), 1e-9, "pump current mean");
  expect_near(p.vpre_lsb(), 0.3 / 127, 1e-9, "vpre step");
  double f0 = 3.6e9 * std::pow(1.06, 6);
  expect_near(p.ring_slope(6, 0.30), f0 * (0.5 - 0.4 * (0.30 - 0.35)), 2e-3, "ring slope");
  expect_near(p.ring_freq(6, 0.33), f0 * (1 + 0.5 * -0.02 - 0.2 * 0.0004), 1e-5, "ring value");

  // a one-point band takes the nearest full band's shape through its own point
  double f3 = 3.6e9 * std::pow(1.06, 3);
  expect_near(p.ring_freq(3, 0.35), f3, 1e-9, "one-point band value");
  expect_near(p.ring_slope(3, 0.35), f3 * 0.5, 2e-3, "one-point band slope");

  BlockParams back = BlockParams::parse(p.format(), "round trip");
  expect_near(back.ring_freq(7, 0.41), p.ring_freq(7, 0.41), 1e-9, "round trip ring");
  expect_near(back.i_dn[7], p.i_dn[7], 1e-9, "round trip pump");
  expect(back.presc_first == 17, "round trip prescaler");

  std::string good = params_text(1);
  auto without = [&](const std::string &key) {
    std::string t = good;
    size_t a      = t.find(key + " =");
    size_t b      = t.find('\n', a);
    return t.erase(a, b - a + 1);
  };
  expect_throw([&] { BlockParams::parse(without("c2"), "t"); }, "missing C2 fails");
  expect_throw([&] { BlockParams::parse(without("vctrl_max"), "t"); }, "missing limit fails");
  expect_near(back.vctrl_max, 0.62, 1e-12, "round trip limit");
  expect_throw([&] { BlockParams::parse(without("recovery_dn_7"), "t"); },
               "missing recovery fails");
  std::string unsettled = good;
  unsettled.replace(unsettled.find("recovery_up_0 = 1 1"), 19, "recovery_up_0 = 1 0.9");
  expect_throw([&] { BlockParams::parse(unsettled, "t"); }, "recovery ending unsettled fails");
  std::string short_row = good;
  short_row.replace(short_row.find("recovery_dn_0 = 1 1"), 19, "recovery_dn_0 = 1");
  expect_throw([&] { BlockParams::parse(short_row, "t"); }, "recovery row of the wrong length fails");
  std::string crossed = good;
  crossed.replace(crossed.find("vctrl_min = 0.06"), 16, "vctrl_min = 0.70");
  expect_throw([&] { BlockParams::parse(crossed, "t"); }, "limits out of order fail");
  expect_throw([&] { BlockParams::parse(without("i_up_5"), "t"); }, "missing pump code fails");
  expect_throw([&] { BlockParams::parse(without("ring_09"), "t"); }, "missing band fails");
  std::string garbled = good;
  garbled.replace(garbled.find("c1 = 120e-12"), 12, "c1 = 120p");
  expect_throw([&] { BlockParams::parse(garbled, "t"); }, "garbled number fails");
  expect_throw([&] { BlockParams::parse(good + "c1 = 1e-12\n", "t"); }, "repeated entry fails");
  expect_throw([&] { BlockParams::parse(good + "ckk = 1\n", "t"); }, "unknown entry fails");
  expect_throw([&] { BlockParams::parse(good + "just words\n", "t"); }, "unparsed line fails");
  expect_throw([&] { BlockParams::load("tests/cases/no_such_file.txt"); }, "missing file fails");
  std::string flat = good;
  for (int b : {6, 7}) {
    std::string key = "ring_0" + std::to_string(b) + " =";
    size_t a        = flat.find(key);
    size_t e        = flat.find('\n', a);
    flat.replace(a, e - a, key + " 0.35 4.9e9");
  }
  expect_throw([&] { BlockParams::parse(flat, "t"); }, "no shaped band fails");
}

// ==========================================================================================
// Loop model around the logic
// ==========================================================================================
// The precharge and pump paths are checked through the filter's own solution: with only
// the logic's reset state nothing drives the filter, so vctrl must stay where it starts.
void test_model_idle()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  PllModel m(p);
  m.run_for(201e-9);
  expect(std::fabs(m.vctrl()) < 1e-12, "idle filter holds");
  expect(!m.outputs().en_cp && !m.outputs().en_pfd, "reset leaves pump and detector off");
  expect(m.ref_cycles() == 60, "reference edges in 201 ns", std::to_string(m.ref_cycles()));
}

// ==========================================================================================
// Parameters from the block decks
// ==========================================================================================
void test_fits()
{
  expect_near(precharge_tau(0.35, 0.35 * std::exp(-2.0), 20e-9), 10e-9, 1e-9, "precharge tau");
  expect_near(precharge_tau(-0.2, -0.2 * std::exp(-4.0), 20e-9), 5e-9, 1e-9,
              "precharge tau falling");
  expect_throw([] { precharge_tau(0.35, 0.4, 20e-9); }, "residual past the step fails");
  expect_throw([] { precharge_tau(0.35, 0, 20e-9); }, "zero residual fails");

  // two-pole precharge, rows in either order, and one row drowned in the floor
  std::vector<std::vector<double>> rows;
  for (double at : {40e-9, 20e-9, 30e-9, 120e-9}) {
    auto e = precharge_residuals(-0.1, at);
    rows.push_back({at, e.first, e.second});
  }
  PrechargeFit fit = precharge_fit(rows, kPreR, kPreC1, kPreC2, 1e-3);
  expect_near(fit.tau, kPreTau, 1e-3, "precharge slow mode");
  expect_near(fit.share, 0.4, 1e-3, "vctrl sees 0.4 of C1's residual");
  expect_near(fit.r_pchg1, 1 / kPreG1, 1e-3, "precharge switch onto C1 fitted");
  expect_near(fit.r_pchg2, 1 / kPreG2, 1e-3, "precharge switch onto vctrl fitted");
  expect(std::fabs(rows[3][2]) < 1e-3, "late residual below the floor");
  std::vector<std::vector<double>> falling = rows;
  for (auto &r : falling) r[1] = -r[1], r[2] = -r[2];
  expect_near(precharge_fit(falling, kPreR, kPreC1, kPreC2, 1e-3).r_pchg2, 1 / kPreG2, 1e-3,
              "precharge from above the tap");
  std::vector<std::vector<double>> one(rows.begin(), rows.begin() + 1);
  expect_throw([&] { precharge_fit(one, kPreR, kPreC1, kPreC2, 1e-3); },
               "one precharge residual fails");
  std::vector<std::vector<double>> flipped = rows;
  flipped[2][1] = -flipped[2][1];
  expect_throw([&] { precharge_fit(flipped, kPreR, kPreC1, kPreC2, 1e-3); },
               "precharge residual changing sign fails");
  std::vector<std::vector<double>> wide = rows;
  wide[0].push_back(0.35);
  expect_throw([&] { precharge_fit(wide, kPreR, kPreC1, kPreC2, 1e-3); },
               "precharge row of four figures fails");
  std::vector<std::vector<double>> slow = rows;
  for (auto &r : slow) r[2] *= std::exp(r[0] / 10e-9);
  expect_throw([&] { precharge_fit(slow, kPreR, kPreC1, kPreC2, 1e-3); },
               "residual growing fails");

  // up 60 uA and down 50 uA, or the other way round, with a fixed charge
  for (bool swap : {false, true}) {
    double iu = swap ? 50e-6 : 60e-6, id = swap ? 60e-6 : 50e-6, q0 = 2e-16;
    double wu[3] = {360e-12, 62e-12, 61e-12}, wd[3] = {66e-12, 368e-12, 68e-12}, q[3];
    for (int i = 0; i < 3; ++i) q[i] = iu * wu[i] - id * wd[i] + q0;
    PumpFit fit = pump_fit(q, wu, wd);
    std::string tag = swap ? " down larger" : " up larger";
    expect_near(fit.i_up, iu, 1e-6, "pump up" + tag);
    expect_near(fit.i_dn, id, 1e-6, "pump down" + tag);
    expect_near(fit.charge, q0, 1e-6, "pump fixed charge" + tag);
  }
  double same[3] = {60e-12, 60e-12, 60e-12}, q[3] = {1e-16, 1e-16, 1e-16};
  expect_throw([&] { pump_fit(q, same, same); }, "equal widths fail");
  double wu[3] = {360e-12, 62e-12, 61e-12}, wd[3] = {66e-12, 368e-12, 68e-12}, qn[3];
  for (int i = 0; i < 3; ++i) qn[i] = -60e-6 * wu[i] - 50e-6 * wd[i];
  expect_throw([&] { pump_fit(qn, wu, wd); }, "negative pump current fails");

  // limits: half of 60 uA lies a quarter of the way from 0.60 to 0.625 V, and from 0.075
  // down to 0.05 V
  std::vector<double> lv{0.025, 0.05, 0.075, 0.35, 0.575, 0.6, 0.625, 0.65};
  std::vector<double> li{10e-6, 20e-6, 40e-6, 60e-6, 59e-6, 34e-6, 10e-6, 2e-6};
  expect_near(pump_limit(lv, li, 0.35, true), 0.60 + 0.025 * 4.0 / 24.0, 1e-9, "pump upper limit");
  expect_near(pump_limit(lv, li, 0.35, false), 0.075 - 0.025 * 0.5, 1e-9, "pump lower limit");
  std::vector<double> flat(lv.size(), 60e-6);
  expect_throw([&] { pump_limit(lv, flat, 0.35, true); }, "limit never reached fails");
  expect_throw([&] { pump_limit(lv, li, 0.30, true); }, "limit without mid level fails");

  PrescalerFit pf = prescaler_fit(1.0e-9, 0.2e-9, 1.49e-9);
  expect(pf.first == 3, "prescaler first edge", std::to_string(pf.first));
  expect_near(pf.latency, 0.09e-9, 1e-6, "prescaler latency");
  expect_throw([] { prescaler_fit(1.0e-9, 0.2e-9, 0.9e-9); },
               "div edge before the release fails");
}

// Divide-by-2 started after edge 10, so h falls at edges 11, 13, 15 and so on
void test_release()
{
  expect(first_div_edge(10, 10, 1) == 11, "release at the start, first h fall");
  expect(first_div_edge(11, 10, 1) == 13, "release after an h fall waits for the next");
  expect(first_div_edge(12, 10, 1) == 13, "release before an h fall takes it");
  expect(first_div_edge(12, 10, 3) == 15, "count from the releasing fall");
  expect(first_div_edge(13, 10, 2) == 16, "count after a wait");
  expect(first_div_edge(19, 11, 2) == 21, "odd start edge");
  expect(first_div_edge(20, 11, 2) == 23, "odd start edge, wait");
  expect_throw([] { first_div_edge(9, 10, 1); }, "release before the clock fails");
}

// Figures as the decks print them, for a block set with known values
std::string measured_text()
{
  std::ostringstream t;
  t.precision(10);
  const int codes[] = {0, 1, 2, 4, 8, 16, 32, 64, 3, 96};
  for (int c : codes) t << "vpre_code " << c << " " << 0.2 + 0.3 * c / 127.0 << "\n";
  t << "vcal 0 0.2\nvcal 1 0.35\nvcal 2 0.5\nvcal_res 55000\n";
  t << "filter 1900 1.26e-10 6e-12\n";
  for (double at : {20e-9, 30e-9, 40e-9}) {
    auto e = precharge_residuals(-0.1, at);
    t << "pchg_residual " << at << " " << e.first << " " << e.second << "\n";
  }
  for (int k = 0; k < 8; ++k) {
    double iu = 40e-6 * std::pow(1.12, k), id = 0.98 * iu;
    double wu[3] = {360e-12, 62e-12, 61e-12}, wd[3] = {66e-12, 368e-12, 68e-12};
    for (int j = 0; j < 3; ++j)
      t << "pulse " << k << " " << j + 2 << " " << iu * wu[j] - id * wd[j] << " " << wu[j] << " "
        << wd[j] << "\n";
  }
  // limit levels: up current 60 uA falling past 0.6 V, down current 58 uA below 0.1 V
  auto limit_rows = [&](const char *side, double v, double iu, double id) {
    double wu[3] = {360e-12, 62e-12, 61e-12}, wd[3] = {66e-12, 368e-12, 68e-12};
    for (int j = 0; j < 3; ++j)
      t << side << " " << v << " " << j + 2 << " " << iu * wu[j] - id * wd[j] + 1e-16 << " "
        << wu[j] << " " << wd[j] << "\n";
  };
  for (double v : {0.35, 0.575, 0.6, 0.625, 0.65}) {
    double iu = v < 0.59 ? 60e-6 : (v < 0.61 ? 40e-6 : (v < 0.63 ? 20e-6 : 0.0));
    limit_rows("limit_up", v, iu, 58e-6);
  }
  for (double v : {0.35, 0.1, 0.075, 0.05, 0.0}) {
    double id = v > 0.09 ? 58e-6 : (v > 0.06 ? 38e-6 : (v > 0.01 ? 20e-6 : 0.0));
    limit_rows("limit_down", v, 60e-6, id);
  }
  // recovery pairs 1.6 ns cycles apart, four at code 0 and three at code 7: up shares 0.5
  // then 1, down shares 0.8 then 1, with a fixed charge of 0.1 fC and settled currents 60
  // and 58 uA times 1 (code 0) or 2 (code 7)
  for (int c : {0, 7}) {
    double iu = (c ? 2 : 1) * 60e-6, id = (c ? 2 : 1) * 58e-6, q0 = 1e-16;
    double wu[3] = {360e-12, 62e-12, 61e-12}, wd[3] = {66e-12, 368e-12, 68e-12};
    for (int k = 0; k < (c ? 3 : 4); ++k) {
      double su = k < 2 ? 0.5 : 1.0, sd = k < 2 ? 0.8 : 1.0;
      for (int j = 0; j < 2; ++j)
        t << "recovery_pair " << c << " " << (2 * k + j) * 1.6e-9 << " " << j + 2 << " "
          << su * iu * wu[j] - sd * id * wd[j] + q0 << " " << wu[j] << " " << wd[j] << "\n";
    }
    for (int j = 0; j < 3; ++j)
      t << "recovery_settled " << c << " " << j + 2 << " " << iu * wu[j] - id * wd[j] + q0 << " "
        << wu[j] << " " << wd[j] << "\n";
  }
  t << "presc_run1 2.1e-9 2.2e-9 2e-10 2.29e-9\n";
  t << "presc_run2 1.5 2.29e-9 5.69e-9 8.89e-9\n";
  for (int b = 0; b < 16; ++b) t << "ring " << b << " 0.35 " << 3.6e9 * std::pow(1.06, b) << "\n";
  for (int i = 0; i < 7; ++i) {
    double v = 0.2 + 0.05 * i;
    t << "curve 9 " << v << " " << 3.6e9 * std::pow(1.06, 9) * (1 + 0.5 * (v - 0.35)) << "\n";
  }
  return t.str();
}

void test_build()
{
  BlockParams p = build_params(measured_text(), "test", 300e6, 0.7);
  expect_near(p.vpre[5], 0.2 + 0.3 * 5 / 127.0, 1e-9, "vpre from its bits");
  expect_near(p.vpre[100], 0.2 + 0.3 * 100 / 127.0, 1e-9, "vpre high code");
  expect_near(p.c1, 120e-12, 1e-9, "C1 from the total");
  expect_near(p.r_pchg1, 1 / kPreG1, 1e-3, "precharge switch onto C1");
  expect_near(p.r_pchg2, 1 / kPreG2, 1e-3, "precharge switch onto vctrl");
  expect_near(p.i_up[7], 40e-6 * std::pow(1.12, 7), 1e-6, "pump up from pulses");
  expect_near(p.i_dn[0], 0.98 * 40e-6, 1e-6, "pump down from pulses");
  expect_near(p.pfd_reset_delay, 0.5 * (61e-12 + 68e-12), 1e-9, "reset delay");
  expect(p.presc_first == 1, "prescaler release count");
  expect(p.recovery_time.size() == 5, "recovery segments", std::to_string(p.recovery_time.size()));
  expect_near(p.recovery_time[1], 3.2e-9, 1e-9, "recovery segment from halfway between pairs");
  expect_near(p.recovery_time[4], 12.8e-9, 1e-9, "recovery settled after the last pair");
  expect_near(p.recovery_up[1][0], 0.5, 1e-6, "recovery up share");
  expect_near(p.recovery_dn[0][1], 0.8, 1e-6, "recovery down share");
  expect(p.recovery_up[0][4] == 1 && p.recovery_dn[1][4] == 1, "recovery ends settled");
  expect(p.recovery_up[1].size() == 5 && p.recovery_up[1][3] == 1,
         "shorter recovery deck settled past its pairs");
  expect_near(p.vctrl_max, 0.6 + 0.025 * 10.0 / 20.0, 1e-6, "upper limit from its deck");
  expect_near(p.vctrl_min, 0.05 + 0.025 * 9.0 / 18.0, 1e-6, "lower limit from its deck");
  expect(p.ring[9].vctrl.size() == 7 && p.ring[8].vctrl.size() == 1, "curve replaces mid point");
  expect_near(p.ring_slope(9, 0.35), 3.6e9 * std::pow(1.06, 9) * 0.5, 1e-6, "curve slope");

  std::string good = measured_text();
  auto drop = [&](const std::string &head) {
    std::string t = good;
    size_t a      = t.find(head);
    return t.erase(a, t.find('\n', a) - a + 1);
  };
  expect_throw([&] { build_params(drop("pulse 3 3"), "t", 300e6, 0.7); }, "missing pulse fails");
  expect_throw([&] { build_params(drop("vpre_code 96"), "t", 300e6, 0.7); },
               "missing vpre code fails");
  expect_throw([&] { build_params(drop("filter"), "t", 300e6, 0.7); }, "missing filter fails");
  std::string lone = drop("pchg_residual 4e-08");
  size_t cut       = lone.find("pchg_residual 3e-08");
  lone.erase(cut, lone.find('\n', cut) - cut + 1);
  expect_throw([&] { build_params(lone, "t", 300e6, 0.7); }, "one precharge residual fails");
  expect_throw([&] { build_params(drop("recovery_settled 7 4"), "t", 300e6, 0.7); },
               "missing settled recovery cycle fails");
  expect_throw([&] { build_params(drop("recovery_pair 0 1.6e-09"), "t", 300e6, 0.7); },
               "missing recovery cycle fails");
  std::string slow = good;
  size_t last = slow.find("recovery_pair 0 1.12e-08 3 ");
  slow.replace(last, slow.find('\n', last) - last, "recovery_pair 0 1.12e-08 3 -5e-15 6.2e-11 3.68e-10");
  expect_throw([&] { build_params(slow, "t", 300e6, 0.7); }, "pump not recovered fails");
  expect_throw([&] { build_params(drop("limit_up 0.6 3"), "t", 300e6, 0.7); },
               "missing limit cycle fails");
  expect_throw([&] { build_params(drop("limit_down 0.35 2"), "t", 300e6, 0.7); },
               "missing limit mid level fails");
  expect_throw([&] { build_params(drop("ring 12"), "t", 300e6, 0.7); }, "missing band fails");
  std::string dip = good;
  size_t at       = dip.find("curve 9 0.35");
  dip.replace(at, dip.find('\n', at) - at, "curve 9 0.35 4.0e9");
  expect_throw([&] { build_params(dip, "t", 300e6, 0.7); }, "curve that dips fails");
  std::string garbled = good;
  garbled.replace(garbled.find("vcal_res 55000"), 14, "vcal_res 55k");
  expect_throw([&] { build_params(garbled, "t", 300e6, 0.7); }, "garbled figure fails");
  expect_throw([&] { build_params(good + "vpre_code 96 0.35\n", "t", 300e6, 0.7); },
               "repeated vpre code fails");
  std::string bent = good;
  size_t bend      = bent.find("vpre_code 96 ");
  bent.replace(bend, bent.find('\n', bend) - bend, "vpre_code 96 0.40");
  expect_throw([&] { build_params(bent, "t", 300e6, 0.7); }, "vpre bits not adding fails");
  std::string sixteen = good;
  sixteen.replace(sixteen.find("presc_run2 1.5 2.29e-9 5.69e-9"), 30, "presc_run2 1.5 2.29e-9 5.49e-9");
  expect_throw([&] { build_params(sixteen, "t", 300e6, 0.7); }, "mc high ignored fails");
  std::string seventeen = good;
  seventeen.replace(seventeen.find("5.69e-9 8.89e-9"), 15, "5.69e-9 9.09e-9");
  expect_throw([&] { build_params(seventeen, "t", 300e6, 0.7); },
               "prescaler dividing by 17 with mc low fails");
  std::string moved = good;
  moved.replace(moved.find("presc_run2 1.5 2.29e-9"), 22, "presc_run2 1.5 2.31e-9");
  expect_throw([&] { build_params(moved, "t", 300e6, 0.7); },
               "prescaler runs disagreeing on the first edge fail");
  expect_throw([&] { build_params(good + "filter 1900 1.26e-10 6e-12\n", "t", 300e6, 0.7); },
               "repeated filter fails");
}

// Test overrides: bias on, precharge to code 100 with no pump. Both nodes share one time
// constant in these parameters, so vctrl follows vpre (1 - exp(-t / tau)) from 0 V.
double first_time(PllModel &m, const std::function<bool(const LogicOutputs &)> &when)
{
  for (int i = 0; i < 200000; ++i) {
    if (when(m.outputs())) return m.time();
    m.run_for(1e-12);
  }
  throw std::runtime_error("output never changed");
}

void test_model_precharge()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  PllModel m(p);
  m.write_reg(0x5, 0x80 | 100);
  m.write_reg(0x6, 0x81);
  m.write_reg(0x7, 0x80 | 0x10 | 0x01);
  double t0  = first_time(m, [](const LogicOutputs &o) { return o.pchg && o.en_bias; });
  double tau = p.r_pchg1 * p.c1;
  m.run_for(tau - (m.time() - t0));
  expect_near(m.vctrl(), p.vpre[100] * (1 - std::exp(-1.0)), 2e-3, "precharge after tau");
  m.run_for(20 * tau);
  expect_near(m.vctrl(), p.vpre[100], 1e-6, "precharge settled");
  expect_near(m.vc1(), p.vpre[100], 1e-6, "precharge of C1");

  // half an LSB of tap error, one way and the other
  for (double lsb : {0.5, -0.5}) {
    m.set_tap_error(lsb);
    m.run_for(30 * tau);
    expect_near(m.vctrl(), p.vpre[100] + lsb * p.vpre_lsb(), 1e-6,
                lsb > 0 ? "tap error high" : "tap error low");
  }
}

// Test overrides as above with the two-pole switches, whose slow mode leaves vctrl 0.4 of
// C1's residual. The filter starts at 0 V, so its residuals follow the Runge-Kutta solution
// from a step of -vpre.
void test_model_precharge_two_pole()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  p.r_filter    = kPreR;
  p.c1          = kPreC1;
  p.c2          = kPreC2;
  p.r_pchg1     = 1 / kPreG1;
  p.r_pchg2     = 1 / kPreG2;
  PllModel m(p);
  m.write_reg(0x5, 0x80 | 100);
  m.write_reg(0x6, 0x81);
  m.write_reg(0x7, 0x80 | 0x10 | 0x01);
  double seen = first_time(m, [](const LogicOutputs &o) { return o.pchg && o.en_bias; });
  double on   = std::floor(seen * p.fref + 1e-6) / p.fref;
  double tap  = p.vpre[100];
  for (double at : {5e-9, 40e-9, 60e-9, 100e-9}) {
    m.run_for(on + at - m.time());
    auto e = precharge_residuals(-tap, at);
    std::string when = " at " + std::to_string(static_cast<int>(at * 1e9)) + " ns";
    expect_near(m.vctrl() - tap, e.first, 1e-6, "two-pole precharge of vctrl" + when);
    expect_near(m.vc1() - tap, e.second, 1e-6, "two-pole precharge of C1" + when);
    if (at == 60e-9)
      expect_near((m.vctrl() - tap) / (m.vc1() - tap), 0.4, 2e-3, "vctrl at 0.4 of C1's residual");
  }
}

// Test overrides: bias and ring on with the ring's gate on the high tap, so the ring runs at
// the band's frequency at vcal high, times the scale, and the scale drifts as set.
void test_model_ring()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  PllModel m(p);
  m.write_reg(0x1, 0x80 | 6);
  m.write_reg(0x6, 0x80 | 0x01 | 0x02);
  m.write_reg(0x7, 0x80 | 0x02 | (2 << 2) | 0x01);
  first_time(m, [](const LogicOutputs &o) { return o.en_vco && o.cal && o.csel == 2; });
  m.run_for(10e-9);
  double f = p.ring_freq(6, p.vcal[2]);
  expect_near(m.f_ring(), f, 1e-9, "ring at the high tap");
  m.set_ring_scale(0.98);
  expect_near(m.f_ring(), 0.98 * f, 1e-9, "ring 2 % slow");
  double ph = m.ring_phase();
  m.run_for(100e-9);
  expect_near(m.ring_phase() - ph, 0.98 * f * 100e-9, 1e-6, "ring phase over 100 ns");
  m.set_ring_drift(0.01 / 1e-6);
  m.run_for(1e-6);
  expect_near(m.f_ring(), 0.99 * f, 1e-6, "ring drift over 1 us");
}

// Test overrides as above, then a 1 us ramp to a ring 10 % faster with 20 % more pump
// current. The ring gains f (1 + 0.1 w) with w rising linearly, so 1.05 f over the ramp,
// and the pump current is the mean of both halfway.
void test_model_ramp()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  BlockParams hot = p;
  for (auto &curve : hot.ring)
    for (double &f : curve.freq) f *= 1.1;
  for (double &i : hot.i_up) i *= 1.2;
  PllModel m(p);
  m.write_reg(0x1, 0x80 | 6);
  m.write_reg(0x6, 0x80 | 0x01 | 0x02);
  m.write_reg(0x7, 0x80 | 0x02 | (2 << 2) | 0x01);
  first_time(m, [](const LogicOutputs &o) { return o.en_vco && o.cal && o.csel == 2; });
  m.run_for(10e-9);
  double f  = p.ring_freq(6, p.vcal[2]);
  double ph = m.ring_phase();
  m.set_temperature_ramp(hot, 1e-6);
  m.run_for(0.5e-6);
  expect_near(m.f_ring(), 1.05 * f, 1e-9, "ring halfway through the ramp");
  double edge = m.ref_cycles() / p.fref;
  double w    = (edge - (m.time() - 0.5e-6)) / 1e-6;
  expect_near(m.params().i_up[5], p.i_up[5] * (1 + 0.2 * w), 1e-9, "pump current blended");
  m.run_for(0.5e-6);
  expect_near(m.ring_phase() - ph, 1.05 * f * 1e-6, 1e-6, "ring phase over the ramp");
  m.run_for(0.2e-6);
  expect_near(m.f_ring(), 1.1 * f, 1e-9, "ring after the ramp");
  expect_throw([&] { m.set_temperature_ramp(p, 1e-6); }, "second ramp fails");
  BlockParams odd = p;
  odd.vpre.pop_back();
  PllModel other(p);
  expect_throw([&] { other.set_temperature_ramp(odd, 1e-6); }, "ramp to other vpre codes fails");
}

// Test overrides: bias, pump and detector on, prescaler off, so the first reference edge
// leaves up high for good. With I into vctrl from rest, vctrl = I t / Ct +
// I R (C1 / Ct)^2 (1 - exp(-t / tau)), tau = R C1 C2 / Ct.
void test_model_pump()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  PllModel m(p);
  m.write_reg(0x2, 0x80 | 5);
  m.write_reg(0x6, 0x80 | 0x01 | 0x10 | 0x20);
  first_time(m, [&](const LogicOutputs &o) { return o.en_cp && o.en_pfd; });
  // up rises on a reference edge, found here within a step of 1 ps
  double tu   = first_time(m, [&](const LogicOutputs &) { return m.up(); });
  double edge = std::floor(tu * p.fref) / p.fref;
  double span = 20e-9;
  m.run_for(span - (m.time() - edge));
  double i   = p.i_up[5];
  double ct  = p.c1 + p.c2;
  double tau = p.r_filter * p.c1 * p.c2 / ct;
  double want = i * span / ct + i * p.r_filter * std::pow(p.c1 / ct, 2) * (1 - std::exp(-span / tau));
  expect(m.up() && !m.dn(), "up alone while the prescaler is off");
  expect_near(m.vctrl(), want, 2e-3, "pump ramp into the filter");
}

// Test overrides as above, with the upper limit at 80 mV. vctrl follows the free ramp
// until it reaches the limit at t*, then stays there while C1, which then holds
// (I t* - C2 vmax) / C1, relaxes to the limit through R.
void test_model_clamp()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  p.vctrl_max   = 0.08;
  PllModel m(p);
  m.write_reg(0x2, 0x80 | 5);
  m.write_reg(0x6, 0x80 | 0x01 | 0x10 | 0x20);
  first_time(m, [&](const LogicOutputs &o) { return o.en_cp && o.en_pfd; });
  double tu   = first_time(m, [&](const LogicOutputs &) { return m.up(); });
  double edge = std::floor(tu * p.fref) / p.fref;
  double i    = p.i_up[5];
  double ct   = p.c1 + p.c2;
  double tau  = p.r_filter * p.c1 * p.c2 / ct;
  auto free_v = [&](double s) {
    return i * s / ct + i * p.r_filter * std::pow(p.c1 / ct, 2) * (1 - std::exp(-s / tau));
  };
  double lo = 0, hi = 100e-9;
  for (int k = 0; k < 100; ++k) (free_v(0.5 * (lo + hi)) < p.vctrl_max ? lo : hi) = 0.5 * (lo + hi);
  double reach = edge + hi;

  double at = first_time(m, [&](const LogicOutputs &) { return m.vctrl() >= p.vctrl_max - 1e-9; });
  expect(std::fabs(at - reach) < 1.5e-12, "limit reached at the computed time",
         std::to_string((at - reach) * 1e12) + " ps off");
  m.run_for(reach + 30e-9 - m.time());
  double c1_reach = (i * (reach - edge) - p.c2 * p.vctrl_max) / p.c1;
  double c1_want  = p.vctrl_max + (c1_reach - p.vctrl_max) * std::exp(-30e-9 / (p.r_filter * p.c1));
  expect(m.up() && m.vctrl() == p.vctrl_max, "vctrl held at the limit");
  expect_near(m.vc1(), c1_want, 1e-6, "C1 relaxing to the limit");
  m.run_for(6e-6);
  expect(m.vctrl() == p.vctrl_max, "vctrl still at the limit after 6 us");
  expect_near(m.vc1(), p.vctrl_max, 1e-6, "C1 at the limit");
}

// Test overrides as in the pump test, with a recovery table of 10 ns segments. The pump
// turns on at a reference edge and up rises at the next, so vctrl is the sum of the filter's
// ramps for each step of current: h(s) = s / Ct + R (C1 / Ct)^2 (1 - exp(-s / tau)).
void test_model_recovery()
{
  BlockParams p   = BlockParams::parse(params_text(1), "test");
  p.recovery_time = {0, 10e-9, 20e-9};
  p.recovery_up   = {std::vector<double>{0.2, 0.6, 1}, std::vector<double>{0.4, 0.8, 1}};
  p.recovery_dn   = {std::vector<double>{0.5, 0.5, 1}, std::vector<double>{0.5, 0.5, 1}};
  PllModel m(p);
  m.write_reg(0x2, 0x80 | 5);
  m.write_reg(0x6, 0x80 | 0x01 | 0x10 | 0x20);
  double seen = first_time(m, [&](const LogicOutputs &o) { return o.en_cp && o.en_pfd; });
  double on   = std::floor(seen * p.fref + 1e-6) / p.fref;
  double up   = on + 1 / p.fref;
  double i    = p.i_up[5];
  double ct   = p.c1 + p.c2;
  double tau  = p.r_filter * p.c1 * p.c2 / ct;
  auto h = [&](double s) {
    return s <= 0 ? 0.0 : s / ct + p.r_filter * std::pow(p.c1 / ct, 2) * (1 - std::exp(-s / tau));
  };
  double w = 5.0 / 7.0, s0 = 0.2 + 0.2 * w, s1 = 0.6 + 0.2 * w;
  expect_near(p.recovery_share(true, 5, 1), s1, 1e-12, "recovery share between codes");
  for (double at : {8e-9, 15e-9, 30e-9}) {
    m.run_for(on + at - m.time());
    double want = i * (s0 * h(on + at - up) + (s1 - s0) * h(at - 10e-9) + (1 - s1) * h(at - 20e-9));
    expect_near(m.vctrl(), want, 1e-6, "pump recovery ramp at " + std::to_string(at * 1e9) + " ns");
  }
  expect(m.up() && !m.dn(), "up alone through the recovery");
}

}  // namespace

// Filter preset, the reference phase step and the first div edge after a release, the hooks
// that start the model from the settling run's state. The pump stays off, so vctrl holds.
void test_model_compare_hooks()
{
  BlockParams p = BlockParams::parse(params_text(1), "test");
  PllModel m(p);
  m.set_filter(0.31, 0.29);
  expect_near(m.vctrl(), 0.31, 1e-12, "vctrl preset");
  expect_near(m.vc1(), 0.29, 1e-12, "C1 preset");
  m.set_filter(0.31, 0.31);

  std::vector<double> refs, divs;
  m.set_ref_hook([&](const RefSample &s) { refs.push_back(s.time); });
  m.set_div_hook([&](double t) { divs.push_back(t); });
  m.set_release_delay(kTref / 12);
  m.write_reg(0x1, 0x80 | 6);
  m.write_reg(0x6, 0x80 | 0x01 | 0x02 | 0x04 | 0x08);
  m.write_reg(0x7, 0x80 | 0x01);
  m.run_for(8 * kTref);
  expect(divs.empty(), "no div edge while the prescaler is held");
  m.write_reg(0x7, 0x80);
  m.run_for(3 * kTref);
  expect(!divs.empty(), "div runs after the release");
  if (divs.empty()) return;
  double released = 0;
  for (double t : refs)
    if (t < divs.front()) released = t;
  expect_near(divs.front() - released, kTref / 12, 1e-6, "first div edge 30 degrees after the release");
  expect_near(m.vctrl(), 0.31, 1e-12, "vctrl held with the pump off");

  m.run_for(0.7 * kTref);
  size_t before = refs.size();
  m.set_ref_delay(kTref / 12);
  m.run_for(3 * kTref);
  expect(refs.size() == before + 3, "three reference edges after the step");
  if (refs.size() < before + 3) return;
  expect_near(refs[before] - refs[before - 1], kTref * 13 / 12, 1e-9, "first edge after the step 30 degrees late");
  expect_near(refs[before + 1] - refs[before], kTref, 1e-9, "edges after the step a period apart");
  expect_near(refs[before] - std::round(refs[before] / kTref) * kTref, kTref / 12, 1e-9,
              "edges after the step 30 degrees late");
}

int main()
{
  const std::pair<const char *, std::function<void()>> groups[] = {
      {"second order", test_second_order}, {"third order", test_third_order},
      {"loop errors", test_loop_errors},   {"lock time", test_lock_time},
      {"spread", test_spread},             {"one-cycle error", test_one_cycle_error},
      {"worst", test_worst},
      {"params", test_params},             {"model idle", test_model_idle},
      {"fits", test_fits},                 {"build", test_build},
      {"release", test_release},
      {"model precharge", test_model_precharge},
      {"model two-pole precharge", test_model_precharge_two_pole},
      {"model pump", test_model_pump},
      {"model ring", test_model_ring},     {"model ramp", test_model_ramp},     {"model clamp", test_model_clamp},
      {"model recovery", test_model_recovery},
      {"model compare hooks", test_model_compare_hooks},
  };
  for (const auto &g : groups) {
    try {
      g.second();
    } catch (const std::exception &e) {
      ++g_failed;
      std::printf("FAIL %s raised %s\n", g.first, e.what());
    }
  }
  std::printf("%d passed, %d failed\n", g_passed, g_failed);
  return g_failed == 0 ? 0 : 1;
}
