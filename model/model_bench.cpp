// ------------------------------------------------------------------------------------------
// model_bench.cpp : loop figures over the worst cases at one corner
// ------------------------------------------------------------------------------------------
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_measure.hpp"
#include "pll_model.hpp"

using namespace pll;

namespace {

// ==========================================================================================
// Settings
// ==========================================================================================
const double kFrefNominal = 300e6;
const double kCentreRatio = 16.625;          // spread's centre, 4.9875 GHz at 300 MHz
const double kTolPpm      = 100;
const int    kHoldWindows = 48;              // windows that must stay inside after the exit
const int    kSpreadSpan  = 9600;            // one whole triangle
const int    kSpreadWin   = 96;

const double kColdRun    = 3.5e-6;
const double kStandbyRun = 3.0e-6;
const double kRelockRun  = 2.5e-6;

// Relock with drift: the ring scaled after the entry's refresh, and the exit after the next
// refresh, which comes 10 us after the entry, has ended. A relock that fails in the usual
// run gets this long to show how far it misses.
const double kDriftScales[]  = {0.90, 1.10};
const double kRefreshWait    = 20e-6;
const double kRefreshPoll    = 50e-9;
const double kDriftRelockRun = 6.0e-6;

// CTRL register writes
const unsigned kCtrl       = 0x0;
const unsigned kCtrlOn     = 0x03;           // enable, spread
const unsigned kCtrlSleep  = 0x07;           // enable, spread, standby

// reference cycles in the frequency error's average
int g_lock_window = 1;

// Settling figures come from runs whose divider ends each cycle at the programmed mean ratio,
// because the first-order modulator alone moves the one-cycle frequency by several hundred
// ppm. --real-divider keeps the quantised divider for comparison.
bool g_ideal_divider = true;

double cpu_seconds()
{
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec +
         u.ru_stime.tv_usec * 1e-6;
}

// ==========================================================================================
// One case
// ==========================================================================================
struct Case {
  std::string target;
  double      fref        = kFrefNominal;
  double      count_phase = 0;
  double      tap_error   = 0;
  double      start_phase = 0;
};

struct Outcome {
  double   cold_us   = NAN;
  double   relock_us = NAN;                     // worst of the three relocks
  double   relock_run_us[3] = {NAN, NAN, NAN};  // no drift, ring 0.90 and 1.10
  double   bw_mhz    = NAN;
  double   pm_deg    = NAN;
  double   vctrl     = NAN;
  unsigned band      = 0;
  unsigned trim      = 0;
  bool     cal_fail  = false;
  std::string note;
};

std::string describe(const Case &c)
{
  char buf[200];
  std::snprintf(buf, sizeof buf,
                "target %s (fref %.4f MHz), count phase %.3f ring cycles, tap error %+.2f LSB, "
                "start phase %.4f ring cycles",
                c.target.c_str(), c.fref / 1e6, c.count_phase, c.tap_error, c.start_phase);
  return buf;
}

LoopPoint loop_point(const BlockParams &p, unsigned band, unsigned trim, double vctrl,
                     double ratio)
{
  LoopPoint lp;
  lp.icp   = p.pump_current(static_cast<int>(trim));
  lp.kvco  = p.ring_slope(static_cast<int>(band), vctrl);
  lp.r     = p.r_filter;
  lp.c1    = p.c1;
  lp.c2    = p.c2;
  lp.ratio = ratio;
  lp.delay = 0.5 / p.fref;
  return lp;
}

double next_ref_edge(const PllModel &m) { return (m.ref_cycles() + 1) / m.params().fref; }

double mean_vctrl(const std::vector<RefSample> &s, size_t from, size_t to)
{
  double sum = 0;
  for (size_t k = from; k < to; ++k) sum += s[k].vctrl;
  return sum / static_cast<double>(to - from);
}

// A cold lock, then with `scale` > 0 a standby and a relock. With scale other than 1 the ring
// is scaled once the entry's refresh has ended, and the exit waits for the next refresh.
Outcome run_case(const BlockParams &base, const Case &c, double scale)
{
  BlockParams p = base;
  p.fref        = c.fref;
  PllModel m(p);
  std::vector<RefSample> s;
  m.set_ref_hook([&](const RefSample &r) { s.push_back(r); });
  m.set_count_phase(c.count_phase);
  m.set_tap_error(c.tap_error);
  m.set_start_phase(c.start_phase);
  m.set_ideal_divider(g_ideal_divider);

  Outcome o;
  double t_on = next_ref_edge(m);
  m.write_reg(kCtrl, kCtrlOn);
  m.run_for(kColdRun);
  LogicOutputs q = m.outputs();
  o.band         = q.band;
  o.trim         = q.trim;
  o.cal_fail     = q.cal_fail;
  try {
    o.cold_us = lock_time(s, t_on, kTolPpm, g_lock_window, kHoldWindows) * 1e6;
  } catch (const std::exception &e) {
    o.note = std::string("cold lock: ") + e.what();
  }
  size_t n   = s.size();
  o.vctrl    = mean_vctrl(s, n - 96, n);
  double rat = s.back().ratio > 0 ? s.back().ratio : kCentreRatio;
  LoopPoint lp = loop_point(p, o.band, o.trim, o.vctrl, rat);
  try {
    o.bw_mhz = closed_loop_bandwidth_hz(lp) / 1e6;
    o.pm_deg = phase_margin_deg(lp);
  } catch (const std::exception &e) {
    o.note += std::string(" loop: ") + e.what();
  }
  if (!(scale > 0)) return o;

  // standby, and with drift the next refresh
  m.write_reg(kCtrl, kCtrlSleep);
  m.run_for(kStandbyRun);
  char tag[40];
  std::snprintf(tag, sizeof tag, " relock, ring %.2f: ", scale);
  bool drift = scale != 1;
  if (drift) {
    m.set_ring_scale(scale);
    bool ran = false, done = false;
    for (double waited = 0; waited < kRefreshWait && !done; waited += kRefreshPoll) {
      m.run_for(kRefreshPoll);
      bool on = m.outputs().en_vco;
      ran     = ran || on;
      done    = ran && !on;
    }
    if (!done) {
      o.note += std::string(tag) + "no refresh ended in standby";
      return o;
    }
  }

  double t_exit = next_ref_edge(m);
  m.write_reg(kCtrl, kCtrlOn);
  m.run_for(drift ? kDriftRelockRun : kRelockRun);
  try {
    o.relock_us = lock_time(s, t_exit, kTolPpm, g_lock_window, kHoldWindows) * 1e6;
  } catch (const std::exception &e) {
    o.note += std::string(tag) + e.what();
  }
  LogicOutputs r = m.outputs();
  if (!drift && (r.band != o.band || r.trim != o.trim)) o.note += " relock changed band or trim";
  if (r.cal_fail) o.note += std::string(tag) + "cal_fail set";
  if (m.modulator_error()) {
    o.note += " mc strays from the programmed fraction";
    o.cold_us = o.relock_us = NAN;
  }
  return o;
}

// The cold lock and relock of one case, and the relocks with the ring drifted in standby,
// each from its own cold lock. relock_us is the worst of the three, and not measured when
// any is not.
Outcome run_relocks(const BlockParams &p, const Case &c)
{
  Outcome o          = run_case(p, c, 1.0);
  o.relock_run_us[0] = o.relock_us;
  for (int k = 0; k < 2; ++k) {
    Outcome d              = run_case(p, c, kDriftScales[k]);
    o.relock_run_us[k + 1] = d.relock_us;
    if (!d.note.empty()) o.note += d.note;
    o.relock_us = std::isfinite(o.relock_us) && std::isfinite(d.relock_us)
                      ? std::max(o.relock_us, d.relock_us)
                      : NAN;
  }
  return o;
}

// ==========================================================================================
// Spread over one triangle
// ==========================================================================================
struct SpreadOutcome {
  double spread_pct = NAN;
  double wander_ppm = NAN;
  double vmin = NAN, vmax = NAN;
  double bw_lo = NAN, bw_hi = NAN, pm_lo = NAN, pm_hi = NAN;
  std::string note;
};

SpreadOutcome run_spread(const BlockParams &base, const Case &c)
{
  BlockParams p = base;
  p.fref        = c.fref;
  PllModel m(p);
  std::vector<RefSample> s;
  m.set_ref_hook([&](const RefSample &r) { s.push_back(r); });
  m.set_count_phase(c.count_phase);
  m.set_tap_error(c.tap_error);
  m.set_start_phase(c.start_phase);
  m.write_reg(kCtrl, kCtrlOn);
  m.run_for(kColdRun);
  size_t from = s.size();
  m.run_for((kSpreadSpan + 200) / p.fref);

  SpreadOutcome o;
  std::vector<RefSample> tail(s.begin() + static_cast<long>(from), s.end());
  try {
    o.spread_pct = peak_spread_pct(tail, kSpreadWin, kSpreadSpan);
  } catch (const std::exception &e) {
    o.note = std::string("spread: ") + e.what();
    return o;
  }

  // one-cycle frequency error with the real divider, which carries the modulator's
  // quantisation
  try {
    o.wander_ppm = one_cycle_error_ppm(tail, kSpreadSpan);
  } catch (const std::exception &e) {
    o.note = std::string("one-cycle error: ") + e.what();
  }
  if (m.modulator_error()) o.note = "mc strays from the programmed fraction";

  // filter's voltage at the triangle's ends, averaged over one window
  o.vmin = 1e9;
  o.vmax = -1e9;
  for (size_t k = 0; k + kSpreadWin <= tail.size(); k += kSpreadWin) {
    double v = mean_vctrl(tail, k, k + kSpreadWin);
    o.vmin   = std::min(o.vmin, v);
    o.vmax   = std::max(o.vmax, v);
  }
  LogicOutputs q = m.outputs();
  try {
    LoopPoint lo = loop_point(p, q.band, q.trim, o.vmin, 16.0 + 7.0 / 12.0);
    LoopPoint hi = loop_point(p, q.band, q.trim, o.vmax, 16.0 + 2.0 / 3.0);
    o.bw_lo      = closed_loop_bandwidth_hz(lo) / 1e6;
    o.bw_hi      = closed_loop_bandwidth_hz(hi) / 1e6;
    o.pm_lo      = phase_margin_deg(lo);
    o.pm_hi      = phase_margin_deg(hi);
  } catch (const std::exception &e) {
    o.note = std::string("spread loop: ") + e.what();
  }
  return o;
}

// ==========================================================================================
// Targets
// ==========================================================================================
// The midway target moves the reference so that the spread's centre falls halfway, in
// ratio, between the mid-tap frequencies of the two bands around it.
double midway_fref(const BlockParams &p)
{
  double fc = kCentreRatio * kFrefNominal;
  for (int b = 0; b < 15; ++b) {
    double lo = p.ring_freq(b, p.vcal[1]);
    double hi = p.ring_freq(b + 1, p.vcal[1]);
    if (lo <= fc && fc < hi) return kFrefNominal * std::sqrt(lo * hi) / fc;
  }
  throw std::runtime_error("the spread's centre lies outside the bands at the mid tap");
}

struct CaseSet {
  std::vector<double> values;
  std::vector<std::string> cases;
  void add(double v, const std::string &c)
  {
    values.push_back(v);
    cases.push_back(c);
  }
};

void print_worst(const char *name, const char *fmt, const CaseSet &w, pll::Worst how,
                 double centre, const char *missing)
{
  std::vector<double> finite;
  std::vector<size_t> where;
  size_t failed = 0;
  for (size_t i = 0; i < w.values.size(); ++i) {
    if (std::isfinite(w.values[i])) {
      finite.push_back(w.values[i]);
      where.push_back(i);
    } else {
      ++failed;
    }
  }
  if (failed > 0) {
    size_t i = 0;
    while (std::isfinite(w.values[i])) ++i;
    std::printf("%s not measured in %zu of %zu cases (%s), first: %s\n", name, failed,
                w.values.size(), missing, w.cases[i].c_str());
    return;
  }
  size_t k = where[worst_index(finite, how, centre)];
  std::printf("%s = ", name);
  std::printf(fmt, w.values[k]);
  std::printf("\n  worst %s case: %s\n", name, w.cases[k].c_str());
}

}  // namespace

// ==========================================================================================
// Main
// ==========================================================================================
int main(int argc, char **argv)
{
  if (argc < 2) {
    std::fprintf(stderr, "usage: model_bench PARAMS [--quick] [--lock-window N] [--real-divider]\n");
    return 2;
  }
  bool quick = false;
  for (int i = 2; i < argc; ++i) {
    if (!std::strcmp(argv[i], "--quick")) {
      quick = true;
    } else if (!std::strcmp(argv[i], "--real-divider")) {
      g_ideal_divider = false;
    } else if (!std::strcmp(argv[i], "--lock-window") && i + 1 < argc) {
      g_lock_window = std::atoi(argv[++i]);
      if (g_lock_window < 1) {
        std::fprintf(stderr, "model_bench: bad --lock-window\n");
        return 2;
      }
    } else {
      std::fprintf(stderr, "model_bench: unknown option %s\n", argv[i]);
      return 2;
    }
  }

  try {
    BlockParams p = BlockParams::load(argv[1]);
    double cpu0   = cpu_seconds();

    std::vector<Case> targets(2);
    targets[0].target = "nominal";
    targets[1].target = "midway";
    targets[1].fref   = midway_fref(p);

    CaseSet bw, pm, cold, relock, spread, wander;
    auto record = [&](const Case &c, const Outcome &o) {
      char extra[256];
      std::snprintf(extra, sizeof extra,
                    ", band %u trim %u, vctrl %.4f V, relock %.3f, %.3f and %.3f us with the "
                    "ring 1.00, 0.90 and 1.10%s%s",
                    o.band, o.trim, o.vctrl, o.relock_run_us[0], o.relock_run_us[1],
                    o.relock_run_us[2], o.cal_fail ? ", cal_fail" : "", o.note.empty() ? "" : ", ");
      std::string d = describe(c) + extra + o.note;
      bw.add(o.bw_mhz, d);
      pm.add(o.pm_deg, d);
      cold.add(o.cold_us, d);
      relock.add(o.relock_us, d);
    };

    // count gate phase over both targets
    int phases = quick ? 2 : 8;
    double one_case_cpu = -1;
    Case worst_case = targets[0];
    double worst_cold = -1;
    for (const Case &t : targets) {
      for (int k = 0; k < phases; ++k) {
        Case c        = t;
        c.count_phase = 2.0 * k / phases;
        double c0     = cpu_seconds();
        Outcome o     = run_relocks(p, c);
        if (one_case_cpu < 0) one_case_cpu = cpu_seconds() - c0;
        record(c, o);
        double key = std::isfinite(o.cold_us) ? o.cold_us : 1e9;
        if (key > worst_cold) {
          worst_cold = key;
          worst_case = c;
        }
      }
    }

    // tap error and start phase at the slowest of those
    // The model follows h from its own ring edges, but its ring phase at a release is not the
    // circuit's to within a cycle, so the start phase spans a whole h period (two ring cycles)
    // in steps of 1/16 cycle. That covers both the release on the next fall of h and the one
    // that waits a period for it.
    int starts = quick ? 2 : 32;
    for (double tap : {-0.5, 0.5}) {
      for (int k = 0; k < starts; ++k) {
        Case c        = worst_case;
        c.tap_error   = tap;
        c.start_phase = 2.0 * k / starts;
        record(c, run_relocks(p, c));
      }
    }

    // one whole triangle for each target
    for (const Case &t : targets) {
      SpreadOutcome o = run_spread(p, t);
      std::string d   = describe(t) + (o.note.empty() ? "" : ", " + o.note);
      spread.add(o.spread_pct, d);
      wander.add(o.wander_ppm, d);
      char ends[160];
      std::snprintf(ends, sizeof ends, ", triangle end at vctrl %.4f V", o.vmin);
      bw.add(o.bw_lo, d + ends);
      pm.add(o.pm_lo, d + ends);
      std::snprintf(ends, sizeof ends, ", triangle end at vctrl %.4f V", o.vmax);
      bw.add(o.bw_hi, d + ends);
      pm.add(o.pm_hi, d + ends);
      std::printf("triangle %s: vctrl %.4f to %.4f V, one-cycle frequency error up to %.0f ppm "
                  "with the real divider\n",
                  t.target.c_str(), o.vmin, o.vmax, o.wander_ppm);
    }

    std::printf("model block parameters: %s\n", p.source.c_str());
    std::printf("one case (three cold locks, standbys and relocks, two with the ring drifted "
                "through a refresh): %.3f s of CPU\n",
                one_case_cpu);
    std::printf("lock band: +-%.0f ppm, frequency averaged over %d reference cycle(s), %s\n",
                kTolPpm, g_lock_window,
                g_ideal_divider ? "divider ending each cycle at the programmed mean ratio"
                                : "divider counting the logic's mc");
    print_worst("bw_mhz", "%.3f", bw, pll::Worst::kFarthestFrom, 4.0, "no loop point");
    print_worst("pm_deg", "%.2f", pm, pll::Worst::kSmallest, 0, "no loop point");
    print_worst("cold_lock_us", "%.3f", cold, pll::Worst::kLargest, 0, "no lock in the run");
    print_worst("relock_us", "%.3f", relock, pll::Worst::kLargest, 0, "no relock in the run");
    print_worst("spread_pct", "%.4f", spread, pll::Worst::kFarthestFrom, 0.5, "no triangle");
    print_worst("wander_ppm", "%.0f", wander, pll::Worst::kLargest, 0, "no settled triangle");
    std::printf("model_cpu_s = %.3f\n", cpu_seconds() - cpu0);
  } catch (const std::exception &e) {
    std::fprintf(stderr, "model_bench: %s\n", e.what());
    return 1;
  }
  return 0;
}
