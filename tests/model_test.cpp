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
    << "r_pchg1 = 300\nr_pchg2 = 2000\npfd_reset_delay = 40e-12\npresc_latency = 60e-12\n"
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

}  // namespace

int main()
{
  const std::pair<const char *, std::function<void()>> groups[] = {
      {"second order", test_second_order}, {"third order", test_third_order},
      {"loop errors", test_loop_errors},   {"lock time", test_lock_time},
      {"spread", test_spread},             {"worst", test_worst},
      {"params", test_params},             {"model idle", test_model_idle},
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
