// ------------------------------------------------------------------------------------------
// model_r5.cpp : mode switches and a temperature ramp while locked
// ------------------------------------------------------------------------------------------
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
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
const double kCentreRatio = 16.625;
const double kTolPpm      = 100;
const int    kHoldWindows = 48;
const double kColdRun     = 3.5e-6;
const double kSwitchRun   = 3.5e-6;
const double kQuarter     = 2400 / kFrefNominal;   // a quarter of the spread's triangle
const double kRampSettle  = 2e-6;            // after the ramp, before the run ends
const double kProgress    = 100e-6;          // ramp time between progress lines

// CTRL register writes
const unsigned kCtrl      = 0x0;
const unsigned kCtrlOn    = 0x03;            // enable, spread
const unsigned kCtrlInt16 = 0x09;            // enable, integer
const unsigned kCtrlInt17 = 0x19;            // enable, integer, 17

double cpu_seconds()
{
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec +
         u.ru_stime.tv_usec * 1e-6;
}

double next_ref_edge(const PllModel &m) { return (m.ref_cycles() + 1) / m.params().fref; }

// Reference that puts the spread's centre halfway, in ratio, between two bands' mid-tap
// frequencies, as in the model bench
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

// ==========================================================================================
// Mode switch
// ==========================================================================================
struct SwitchOutcome {
  double   lock_us = NAN;
  bool     searched = false;
  bool     locked   = false;
  unsigned band_before = 0, band_after = 0;
  std::string note;
};

// The write comes `wait` after the cold lock's run, so at another point of the triangle
SwitchOutcome run_switch(const BlockParams &base, double fref, double wait, unsigned ctrl)
{
  BlockParams p = base;
  p.fref        = fref;
  PllModel m(p);
  std::vector<RefSample> s;
  m.set_ref_hook([&](const RefSample &r) { s.push_back(r); });
  m.set_ideal_divider(true);

  SwitchOutcome o;
  m.write_reg(kCtrl, kCtrlOn);
  m.run_for(kColdRun + wait);
  o.band_before = m.outputs().band;
  if (!m.outputs().lock) o.note = "not locked before the write";

  size_t from    = s.size();
  double t_write = next_ref_edge(m);
  m.write_reg(kCtrl, ctrl);
  m.run_for(kSwitchRun);
  for (size_t k = from; k < s.size(); ++k) o.searched = o.searched || !s[k].released;
  o.band_after = m.outputs().band;
  o.locked     = m.outputs().lock;
  try {
    o.lock_us = lock_time(s, t_write, kTolPpm, 1, kHoldWindows) * 1e6;
  } catch (const std::exception &e) {
    o.note += std::string(o.note.empty() ? "" : ", ") + e.what();
  }
  if (m.modulator_error()) {
    o.note += " mc strays from the programmed fraction";
    o.lock_us = NAN;
  }
  return o;
}

// ==========================================================================================
// Temperature ramp
// ==========================================================================================
struct RampOutcome {
  double   error_ppm    = 0;      // largest one-cycle error while the divider runs
  double   error_at_us  = 0;      // its time from the ramp's start
  uint64_t lock_low     = 0;      // reference cycles with lock low
  uint64_t held         = 0;      // reference cycles with the divider held by a search
  double   vctrl_start  = NAN, vctrl_end = NAN;
  double   vctrl_low    = INFINITY, vctrl_high = -INFINITY;
  double   bw_mhz       = NAN, pm_deg = NAN;   // loop at the ramp's end
  unsigned band_start   = 0, band_end = 0;
  bool     locked_end   = false;
  std::string note;
};

RampOutcome run_ramp(const BlockParams &from, const BlockParams &to, double ramp,
                     const char *label)
{
  PllModel m(from);
  RampOutcome o;
  bool     ramping = false;
  double   t0      = 0;
  RefSample last;
  bool     have_last = false;
  m.set_ideal_divider(true);
  m.set_ref_hook([&](const RefSample &r) {
    if (!ramping) return;
    if (!r.released) ++o.held;
    o.vctrl_low  = std::min(o.vctrl_low, r.vctrl);
    o.vctrl_high = std::max(o.vctrl_high, r.vctrl);
    if (!m.outputs().lock) ++o.lock_low;
    if (have_last && last.released && r.released) {
      double e = std::fabs((r.ring_phase - last.ring_phase) / last.ratio - 1) * 1e6;
      if (e > o.error_ppm) {
        o.error_ppm   = e;
        o.error_at_us = (r.time - t0) * 1e6;
      }
    }
    last      = r;
    have_last = true;
  });

  m.write_reg(kCtrl, kCtrlOn);
  m.run_for(kColdRun);
  if (!m.outputs().lock) o.note = "not locked before the ramp";
  o.vctrl_start = m.vctrl();
  o.band_start  = m.outputs().band;

  ramping = true;
  t0      = m.time();
  m.set_temperature_ramp(to, ramp);
  for (double done = 0; done < ramp - 1e-12; done += kProgress) {
    double step = std::min(kProgress, ramp - done);
    m.run_for(step);
    std::printf("  ramp %s: %.0f of %.0f us, vctrl %.4f V, band %u, largest error so far %.0f ppm\n",
                label, (done + step) * 1e6, ramp * 1e6, m.vctrl(), m.outputs().band,
                o.error_ppm);
    std::fflush(stdout);
  }
  m.run_for(kRampSettle);
  o.vctrl_end  = m.vctrl();
  o.band_end   = m.outputs().band;
  o.locked_end = m.outputs().lock;

  // linearised loop at the end, as the model bench takes it after a cold lock
  LoopPoint lp;
  lp.icp   = to.pump_current(static_cast<int>(m.outputs().trim));
  lp.kvco  = to.ring_slope(static_cast<int>(o.band_end), o.vctrl_end);
  lp.r     = to.r_filter;
  lp.c1    = to.c1;
  lp.c2    = to.c2;
  lp.ratio = kCentreRatio;
  lp.delay = 0.5 / to.fref;
  try {
    o.bw_mhz = closed_loop_bandwidth_hz(lp) / 1e6;
    o.pm_deg = phase_margin_deg(lp);
  } catch (const std::exception &e) {
    o.note += std::string(" loop at the end: ") + e.what();
  }
  if (m.modulator_error()) o.note += " mc strays from the programmed fraction";
  return o;
}

}  // namespace

// ==========================================================================================
// Main
// ==========================================================================================
int main(int argc, char **argv)
{
  if (argc < 3) {
    std::fprintf(stderr, "usage: model_r5 COLD_PARAMS HOT_PARAMS [--ramp-us N]\n");
    return 2;
  }
  double ramp = 1e-3;
  for (int i = 3; i < argc; ++i) {
    if (!std::strcmp(argv[i], "--ramp-us") && i + 1 < argc) {
      ramp = std::atof(argv[++i]) * 1e-6;
      if (!(ramp > 0)) {
        std::fprintf(stderr, "model_r5: bad --ramp-us\n");
        return 2;
      }
    } else {
      std::fprintf(stderr, "model_r5: unknown option %s\n", argv[i]);
      return 2;
    }
  }

  try {
    BlockParams cold = BlockParams::load(argv[1]);
    BlockParams hot  = BlockParams::load(argv[2]);
    double cpu0      = cpu_seconds();
    std::printf("cold point: %s\nhot point: %s\n", cold.source.c_str(), hot.source.c_str());
    std::printf("lock band +-%.0f ppm over one reference cycle, divider ending each cycle at "
                "the programmed mean ratio\n",
                kTolPpm);

    // mode switches at both points, both targets and four points of the triangle
    struct Mode {
      const char *name;
      unsigned    ctrl;
      double      worst = -1;
      std::string where;
      int         missed = 0;
    } modes[] = {{"mode_int16_us", kCtrlInt16, -1, "", 0}, {"mode_int17_us", kCtrlInt17, -1, "", 0}};
    for (auto &mode : modes) {
      for (const BlockParams *p : {&cold, &hot}) {
        for (int target = 0; target < 2; ++target) {
          double fref = target ? midway_fref(*p) : kFrefNominal;
          for (int k = 0; k < 4; ++k) {
            double wait     = k * kQuarter;
            SwitchOutcome o = run_switch(*p, fref, wait, mode.ctrl);
            char where[300];
            std::snprintf(where, sizeof where,
                          "%s, target %s (fref %.4f MHz), write %.0f quarter triangles after the "
                          "cold run, band %u to %u%s%s%s",
                          p->source.c_str(), target ? "midway" : "nominal", fref / 1e6,
                          wait / kQuarter,
                          o.band_before, o.band_after, o.searched ? ", searched" : ", no search",
                          o.locked ? ", lock high at the end" : ", lock low at the end",
                          o.note.empty() ? "" : (", " + o.note).c_str());
            std::printf("  switch to %s: %s us, %s\n", mode.ctrl == kCtrlInt16 ? "integer 16"
                                                                                : "integer 17",
                        std::isfinite(o.lock_us) ? std::to_string(o.lock_us).c_str() : "no lock",
                        where);
            std::fflush(stdout);
            bool good = std::isfinite(o.lock_us) && o.searched && o.locked;
            if (!good) {
              ++mode.missed;
            } else if (o.lock_us > mode.worst) {
              mode.worst = o.lock_us;
              mode.where = where;
            }
          }
        }
      }
    }

    // ramps up and down over the range
    RampOutcome up   = run_ramp(cold, hot, ramp, "up");
    RampOutcome down = run_ramp(hot, cold, ramp, "down");

    std::printf("\n");
    for (const auto &mode : modes) {
      if (mode.missed > 0) {
        std::printf("%s not measured in %d of 16 cases (no lock, no search or lock low at the "
                    "end)\n", mode.name, mode.missed);
      } else {
        std::printf("%s = %.3f\n  worst %s case: %s\n", mode.name, mode.worst, mode.name,
                    mode.where.c_str());
      }
    }
    auto report = [&](const char *name, const RampOutcome &o, const BlockParams &a,
                      const BlockParams &b) {
      std::printf("%s = %.0f\n  %s to %s over %.0f us: largest at %.1f us into the ramp, vctrl "
                  "%.4f to %.4f V (%.4f to %.4f V during the ramp, pump limits %.3f and %.3f V "
                  "at the end), band %u to %u, loop at the end %.3f MHz and %.2f deg, lock low "
                  "in %llu reference cycles, divider held by a search in %llu, lock %s at the "
                  "end%s%s\n",
                  name, o.error_ppm, a.source.c_str(), b.source.c_str(), ramp * 1e6,
                  o.error_at_us, o.vctrl_start, o.vctrl_end, o.vctrl_low, o.vctrl_high,
                  b.vctrl_min, b.vctrl_max, o.band_start, o.band_end, o.bw_mhz, o.pm_deg,
                  static_cast<unsigned long long>(o.lock_low),
                  static_cast<unsigned long long>(o.held), o.locked_end ? "high" : "low",
                  o.note.empty() ? "" : ", ", o.note.c_str());
    };
    report("ramp_up_error_ppm", up, cold, hot);
    report("ramp_down_error_ppm", down, hot, cold);
    std::printf("model_r5_cpu_s = %.3f\n", cpu_seconds() - cpu0);
  } catch (const std::exception &e) {
    std::fprintf(stderr, "model_r5: %s\n", e.what());
    return 1;
  }
  return 0;
}
