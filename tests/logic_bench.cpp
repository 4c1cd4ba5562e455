// ------------------------------------------------------------------------------------------
// logic_bench.cpp : pll_ctrl cases closed around the loop model
// ------------------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <deque>
#include <exception>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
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
const double kFref      = 300e6;
const double kCentre    = 4.9875e9;          // spread's centre
const double kFracTop   = 11184811.0;
const double kFracScale = 16777216.0;
const double kTopRatio  = 16 + kFracTop / kFracScale;
const double kTop       = kFref * kTopRatio;  // spread's top, where every release starts
const double kTopCount  = 50 * kTopRatio;     // 100-cycle count of f / 2 at the top

const unsigned kCtrl    = 0x0;
const unsigned kBand    = 0x1;
const unsigned kTrim    = 0x2;
const unsigned kStepLo  = 0x3;
const unsigned kStepHi  = 0x4;
const unsigned kVsel    = 0x5;
const unsigned kTestEn  = 0x6;
const unsigned kTestCal = 0x7;

const unsigned kOn      = 0x03;               // enable, spread
const unsigned kSleep   = 0x07;               // enable, spread, standby

const int kColdBudget   = 600;                // cycles from enable to lock
const int kRelockBudget = 300;                // cycles from standby exit to lock
const int kRestart      = 300;                // cycles without three clean windows
const int kStartCycles  = 10;
const int kPrecharge    = 22;                 // cold paths, pump on with the detector off
const int kWake         = 12;                 // standby exit, pump on with the detector off
const int kPumpLeadMin  = 6;                  // 20 ns, the least pump lead on any path

const double kLockPpm  = 100;
const int    kLockHold = 48;                  // cycles that must stay inside, as the model bench

const std::string kCases = "tests/cases/";

// ==========================================================================================
// Known ring
// ==========================================================================================
// A linear ring for the cases that need an exact answer: bands 6 % apart, band 8 at the
// spread's centre at mid vcal, and a chord of half the band's frequency a volt (2.49 GHz/V in
// band 8, so the low and high counts lie 124.7 apart).
double known_freq(int band, double v, double step = 1.06)
{
  return kCentre * std::pow(step, band - 8) * (1 + 0.5 * (v - 0.35));
}

BlockParams known_ring(double step = 1.06)
{
  std::ostringstream t;
  t.precision(12);
  t << "source = logic bench known ring\nfref = 300e6\nvdd = 0.7\nr_filter = 1900\n"
    << "c1 = 120e-12\nc2 = 6e-12\nr_pchg1 = 300\nr_pchg2 = 2000\npfd_reset_delay = 40e-12\n"
    << "presc_latency = 60e-12\npresc_first = 2\nmc_sample_cycles = 6.5\n"
    << "vcal_low = 0.2\nvcal_mid = 0.35\nvcal_high = 0.5\nvctrl_min = 0.05\nvctrl_max = 0.65\n"
    << "recovery_time = 0 1e-9\n";
  for (const char *share : {"recovery_up_0", "recovery_dn_0", "recovery_up_7", "recovery_dn_7"})
    t << share << " = 1 1\n";
  for (int k = 0; k < 8; ++k) t << "i_up_" << k << " = " << 36e-6 * std::pow(1.12, k) << "\n";
  for (int k = 0; k < 8; ++k) t << "i_dn_" << k << " = " << 36e-6 * std::pow(1.12, k) << "\n";
  for (int b = 0; b < 16; ++b) {
    t << "ring_" << (b < 10 ? "0" : "") << b << " =";
    for (double v : {0.2, 0.35, 0.5}) t << " " << v << " " << known_freq(b, v, step);
    t << "\n";
  }
  for (int k = 0; k < 128; ++k)
    t << "vpre_" << (k < 10 ? "00" : (k < 100 ? "0" : "")) << k << " = " << 0.2 + 0.3 * k / 127
      << "\n";
  return BlockParams::parse(t.str(), "known ring");
}

// tap that centres the known ring's band on a frequency, as a real number
double known_tap(int band, double scale, double freq)
{
  double v = 0.35 + 2 * (freq / (scale * kCentre * std::pow(1.06, band - 8)) - 1);
  return (v - 0.2) / 0.3 * 127;
}

// ==========================================================================================
// Trace of one run
// ==========================================================================================
struct Sample {
  double       t          = 0;
  LogicOutputs o;
  bool         up         = false;
  bool         dn         = false;
  double       vctrl      = 0;
  double       ring_phase = 0;
  double       ratio      = 0;
  uint64_t     div_cycles = 0;
  bool         released   = false;
  bool         standby    = false;  // CTRL's standby bit as the sequencer saw it at this edge
};

using Pred  = std::function<bool(const Sample &)>;
using Trace = std::vector<Sample>;

const size_t kNone = static_cast<size_t>(-1);

// ------------------------------------------------------------------------------------------
// trace measurements
// ------------------------------------------------------------------------------------------
size_t first_index(const Trace &s, const Pred &pred, size_t from)
{
  for (size_t i = from; i < s.size(); ++i)
    if (pred(s[i])) return i;
  return kNone;
}

int count_rises(const Trace &s, const Pred &pred, size_t from, size_t to = kNone)
{
  to    = std::min(to, s.size());
  int n = 0;
  for (size_t i = std::max<size_t>(from, 1); i < to; ++i)
    if (pred(s[i]) && !pred(s[i - 1])) ++n;
  return n;
}

bool holds_over(const Trace &s, const Pred &pred, size_t from, size_t to = kNone)
{
  to = std::min(to, s.size());
  for (size_t i = from; i < to; ++i)
    if (!pred(s[i])) return false;
  return true;
}

// ring frequency against the programmed ratio over the n cycles before sample i
double freq_error_ppm(const Trace &s, size_t i, size_t n)
{
  if (n == 0 || i >= s.size() || i < n) return NAN;
  double ratio = 0;
  for (size_t k = i - n; k < i; ++k) ratio += s[k].ratio;
  ratio /= static_cast<double>(n);
  double cycles_per_ref = (s[i].ring_phase - s[i - n].ring_phase) / static_cast<double>(n);
  return ratio > 0 ? (cycles_per_ref / ratio - 1) * 1e6 : NAN;
}

// First cycle from which the one-cycle frequency holds kLockPpm to the end of the trace, by
// the model bench's measure, counted from sample from. Throws when it never holds.
size_t settle_cycle(const Trace &s, size_t from)
{
  std::vector<RefSample> r;
  for (const Sample &x : s) {
    RefSample k;
    k.time       = x.t;
    k.ring_phase = x.ring_phase;
    k.vctrl      = x.vctrl;
    k.ratio      = x.ratio;
    k.div_cycles = x.div_cycles;
    k.released   = x.released;
    r.push_back(k);
  }
  if (from >= s.size()) throw std::runtime_error("settle start beyond the trace");
  double t = lock_time(r, s[from].t, kLockPpm, 1, kLockHold);
  return static_cast<size_t>(std::lround(t * kFref));
}

// Mean of mc over the last n cycles from the ring's mean ratio, which in lock is 16 plus the
// fraction that the modulator runs.
double mc_mean(const Trace &s, size_t n)
{
  if (n == 0 || s.size() <= n) return NAN;
  size_t i = s.size() - 1;
  return (s[i].ring_phase - s[i - n].ring_phase) / static_cast<double>(n) - 16;
}

// keeps the value of larger magnitude, and the first of two equal ones
bool keep_worst(double &worst, double value)
{
  if (std::fabs(value) <= std::fabs(worst)) return false;
  worst = value;
  return true;
}

// ------------------------------------------------------------------------------------------
// one run of the model
// ------------------------------------------------------------------------------------------
class Run {
public:
  explicit Run(const BlockParams &p) : model(p)
  {
    model.set_ref_hook([this](const RefSample &r) {
      // the write taken at this edge reaches the sequencer's choice at the next one
      Sample s;
      s.t          = r.time;
      s.o          = model.outputs();
      s.up         = model.up();
      s.dn         = model.dn();
      s.vctrl      = r.vctrl;
      s.ring_phase = r.ring_phase;
      s.ratio      = r.ratio;
      s.div_cycles = r.div_cycles;
      s.released   = r.released;
      s.standby    = standby;
      if (!writes.empty()) {
        if (writes.front().first == kCtrl) standby = writes.front().second & 0x4u;
        writes.pop_front();
      }
      trace.push_back(s);
    });
  }

  // The write is taken on the next reference edge, which is sample now().
  void write(unsigned addr, unsigned data)
  {
    model.write_reg(addr, data);
    writes.emplace_back(addr, data);
  }

  void   cycles(double n) { model.run_for(n / model.params().fref); }
  size_t now() const { return trace.size(); }

  // run one cycle at a time until pred holds or max cycles pass
  size_t run_until(const Pred &pred, int max)
  {
    for (int i = 0; i < max; ++i) {
      cycles(1);
      if (!trace.empty() && pred(trace.back())) return trace.size() - 1;
    }
    return kNone;
  }

  size_t first(const Pred &pred, size_t from) const { return first_index(trace, pred, from); }
  int    rises(const Pred &pred, size_t from, size_t to = kNone) const
  {
    return count_rises(trace, pred, from, to);
  }
  bool always(const Pred &pred, size_t from, size_t to = kNone) const
  {
    return holds_over(trace, pred, from, to);
  }
  double freq_error_ppm(size_t i, size_t n) const { return ::freq_error_ppm(trace, i, n); }

  PllModel model;
  Trace    trace;

private:
  std::deque<std::pair<unsigned, unsigned>> writes;
  bool                                      standby = false;
};

// events seen on the outputs, a low count telling a calibration from a refresh by standby
bool cold_low(const Sample &s) { return s.o.cal && s.o.csel == 0 && !s.standby; }
bool refresh_low(const Sample &s) { return s.o.cal && s.o.csel == 0 && s.standby; }
bool precharge(const Sample &s) { return s.o.pchg && s.o.cal && s.o.en_cp; }
bool released(const Sample &s) { return !s.o.presc_rst; }
bool locked(const Sample &s) { return s.o.lock; }

// ==========================================================================================
// Results
// ==========================================================================================
struct Check {
  std::vector<std::string> misses;
  std::vector<std::string> notes;

  void expect(bool ok, const std::string &why)
  {
    if (!ok) misses.push_back(why);
  }
  void note(const std::string &text) { notes.push_back(text); }
};

std::string fmt(const char *f, ...) __attribute__((format(printf, 1, 2)));

std::string fmt(const char *f, ...)
{
  char    buf[512];
  va_list ap;
  va_start(ap, f);
  std::vsnprintf(buf, sizeof buf, f, ap);
  va_end(ap);
  return buf;
}

int g_failures = 0;
int g_cases    = 0;

void run_case(const std::string &name, const std::function<void(Check &)> &body)
{
  Check c;
  ++g_cases;
  try {
    body(c);
  } catch (const std::exception &e) {
    c.misses.push_back(std::string("could not run: ") + e.what());
  }
  std::string notes;
  for (const auto &n : c.notes) notes += (notes.empty() ? "" : ", ") + n;
  if (c.misses.empty()) {
    std::printf("pass  %-26s %s\n", name.c_str(), notes.c_str());
  } else {
    ++g_failures;
    std::string why;
    for (const auto &m : c.misses) why += (why.empty() ? "" : "; ") + m;
    std::printf("MISS  %-26s %s%s%s\n", name.c_str(), why.c_str(), notes.empty() ? "" : " | ",
                notes.c_str());
  }
  std::fflush(stdout);
}

BlockParams corner_params(const std::string &corner)
{
  std::string path = kCases + "params_" + corner + ".txt";
  std::ifstream probe(path);
  if (!probe) throw std::runtime_error("no parameter file " + path);
  return BlockParams::load(path);
}

// enable from reset and run until the first lock or the budget ends
size_t cold_start(Run &r, unsigned ctrl, Check &c, size_t *enable_at = nullptr)
{
  r.cycles(2);
  size_t at = r.now();
  r.write(kCtrl, ctrl);
  size_t lock_at = r.run_until(locked, kColdBudget + 1);
  c.expect(lock_at != kNone && lock_at - at <= static_cast<size_t>(kColdBudget),
           fmt("no lock within %d cycles of enable", kColdBudget));
  if (enable_at) *enable_at = at;
  return lock_at;
}

// Every release in [from, to): the pump on for exactly lead cycles before presc_rst falls,
// never fewer than 20 ns, the detector off until the cycle before, and no pump charge while
// the prescaler is held. Returns the number of releases.
int check_pump_order(Check &c, const Run &r, const std::string &path, size_t from, size_t to,
                     int want_lead)
{
  to = std::min(to, r.trace.size());
  c.expect(r.always([](const Sample &s) { return s.o.presc_rst ? !(s.up || s.dn) : true; },
                    from, to),
           path + ": pump active while the prescaler is held");
  int releases = 0;
  for (size_t i = std::max<size_t>(from, 2); i < to; ++i) {
    if (!(released(r.trace[i]) && !released(r.trace[i - 1]))) continue;
    ++releases;
    size_t pump_on = i;
    while (pump_on > 0 && r.trace[pump_on - 1].o.en_cp) --pump_on;
    size_t        lead = i - pump_on;
    const Sample &arm  = r.trace[i - 1];
    bool detector_off  = lead >= 2 &&
                        r.always([](const Sample &s) { return !s.o.en_pfd; }, pump_on, i - 1);
    c.expect(lead == static_cast<size_t>(want_lead) && lead >= static_cast<size_t>(kPumpLeadMin),
             fmt("%s: pump on %zu cycles before the release, want %d", path.c_str(), lead,
                 want_lead));
    c.expect(detector_off && arm.o.en_pfd,
             fmt("%s: detector not on exactly one cycle before the release", path.c_str()));
    c.expect(!arm.o.pchg && !arm.o.cal,
             fmt("%s: precharge or cal still on at the release", path.c_str()));
    c.expect(r.trace[i].up, fmt("%s: first comparison not at the release edge", path.c_str()));
    c.note(fmt("%s pump on %zu cycles before the release", path.c_str(), lead));
  }
  return releases;
}

// ==========================================================================================
// Cases
// ==========================================================================================
void case_cold_lock(Check &c, const std::string &corner)
{
  Run    r(corner_params(corner));
  size_t at      = 0;
  size_t lock_at = cold_start(r, kOn, c, &at);
  r.cycles(3000);
  if (lock_at != kNone) {
    c.expect(r.always(locked, lock_at), "lock dropped after it was first set");
    c.note(fmt("lock at cycle %zu", lock_at - at));
  }
  c.expect(r.rises(cold_low, at) == 1, fmt("%d calibrations, want 1", r.rises(cold_low, at)));
  c.expect(r.first([](const Sample &s) { return s.o.cal_fail; }, at) == kNone, "cal_fail set");
  const LogicOutputs &o = r.trace.back().o;
  c.note(fmt("band %u trim %u tap %u", o.band, o.trim, o.vsel));
  c.note(fmt("error over cycles 504 to 600 %.0f ppm", r.freq_error_ppm(at + 600, 96)));

  // The same start with the divider ending each cycle at the programmed mean ratio, whose
  // one-cycle frequency can settle inside 100 ppm, shows where lock rises against it.
  Run    ideal(corner_params(corner));
  size_t ideal_at = 0;
  ideal.model.set_ideal_divider(true);
  size_t ideal_lock = cold_start(ideal, kOn, c, &ideal_at);
  ideal.cycles(1000);
  if (ideal_lock != kNone)
    c.note(fmt("ideal divider: lock at cycle %zu, 100 ppm held from cycle %zu",
               ideal_lock - ideal_at, settle_cycle(ideal.trace, ideal_at)));
}

void case_ring_slow(Check &c)
{
  // band 15 at the top of the tap window (0.48 V) runs 2 % below the spread's centre
  BlockParams p     = known_ring();
  double      scale = 0.98 * kCentre / p.ring_freq(15, 0.48);
  Run         r(p);
  r.model.set_ring_scale(scale);
  r.cycles(2);
  size_t at = r.now();
  r.write(kCtrl, kOn);
  r.cycles(20e-6 * kFref);

  size_t fail_at = r.first([](const Sample &s) { return s.o.cal_fail; }, at);
  c.expect(r.rises(cold_low, at) == 1, fmt("%d calibrations, want 1", r.rises(cold_low, at)));
  c.expect(fail_at != kNone, "cal_fail never set");
  if (fail_at == kNone) return;
  c.expect(r.always([](const Sample &s) { return s.o.cal_fail; }, fail_at), "cal_fail cleared");
  c.expect(r.always([](const Sample &s) { return s.o.band == 15; }, r.first(cold_low, at)),
           "band moved after the search");
  c.expect(r.always([](const Sample &s) { return s.o.pchg && !s.o.en_cp && !s.o.en_pfd; },
                    fail_at + 1),
           "filter not parked after the failure");
  c.expect(r.first(locked, at) == kNone, "lock set");
  const Sample &e = r.trace.back();
  double       vp = r.model.params().vpre.at(e.o.vsel);
  c.expect(std::fabs(e.vctrl - vp) < 5e-3, fmt("vctrl %.3f V, parked tap %.3f V", e.vctrl, vp));
  c.note(fmt("failed at cycle %zu, tap %u", fail_at - at, e.o.vsel));
}

void case_band15_override(Check &c)
{
  Run r(corner_params("ff"));
  r.cycles(2);
  size_t at = r.now();
  r.write(kBand, 0x8f);
  r.write(kCtrl, kOn);
  r.cycles(20e-6 * kFref);

  size_t fail_at = r.first([](const Sample &s) { return s.o.cal_fail; }, at);
  c.expect(r.always([](const Sample &s) { return s.o.band == 15; }, at + 2),
           "band left 15 under override");
  c.expect(r.rises(cold_low, at) <= 1, fmt("%d calibrations, want at most 1",
                                            r.rises(cold_low, at)));
  c.expect(fail_at != kNone, "cal_fail never set");
  if (fail_at != kNone) {
    c.expect(r.always([](const Sample &s) { return s.o.cal_fail; }, fail_at), "cal_fail cleared");
    c.note(fmt("cal_fail at cycle %zu", fail_at - at));
  }
}

void case_standby_in_lock(Check &c)
{
  Run    r(known_ring());
  size_t at = 0;
  cold_start(r, kOn, c, &at);
  r.cycles(300);
  LogicOutputs before = r.trace.back().o;

  size_t sleep_at = r.now();
  r.write(kCtrl, kSleep);
  r.cycles(4500);
  size_t wake_at = r.now();
  r.write(kCtrl, kOn);
  size_t lock_at = r.run_until(locked, kRelockBudget + 1);
  r.cycles(600);

  auto same_codes = [&](const Sample &s) {
    return s.o.band == before.band && s.o.trim == before.trim;
  };
  c.expect(r.always(same_codes, at + 400), "band or trim changed");
  c.expect(r.rises(cold_low, sleep_at) == 0, "a search ran");
  c.expect(r.rises(refresh_low, sleep_at, wake_at) == 2,
           fmt("%d refreshes in 15 us, want 2", r.rises(refresh_low, sleep_at, wake_at)));
  c.expect(r.always([](const Sample &s) { return !s.o.lock && s.o.pchg; }, sleep_at + 1,
                    wake_at + 1),
           "lock or precharge wrong in standby");
  auto idle = [](const Sample &s) {
    return s.o.en_bias && !s.o.en_vco && !s.o.en_buf && !s.o.en_presc && !s.o.en_cp &&
           !s.o.en_pfd && !s.o.en_drv;
  };
  c.expect(r.first(idle, sleep_at) != kNone, "blocks never stopped in standby");
  c.expect(lock_at != kNone, fmt("no lock within %d cycles of the exit", kRelockBudget));
  if (lock_at != kNone) {
    c.expect(r.always(locked, lock_at), "lock dropped after relock");
    c.note(fmt("relock at cycle %zu", lock_at - wake_at));
  }
  c.note(fmt("error over cycles 204 to 300 after exit %.0f ppm",
             r.freq_error_ppm(wake_at + 300, 96)));
}

void case_exit_mid_refresh(Check &c)
{
  // Twin runs: one leaves standby inside the 10 us refresh, the other lets it finish, which
  // shows that the refresh would have moved the tap.
  int    kept_tap = -1, finished_tap = -1;
  size_t wake_at = 0, lock_at = kNone;
  for (int twin = 0; twin < 2; ++twin) {
    Run r(known_ring());
    cold_start(r, kOn, c);
    r.cycles(300);
    r.write(kCtrl, kSleep);
    r.cycles(400);
    int tap = static_cast<int>(r.trace.back().o.vsel);
    r.model.set_ring_scale(1.004);
    size_t refresh_at = r.run_until(refresh_low, 3200);
    c.expect(refresh_at != kNone, "no refresh 10 us after entry");
    if (refresh_at == kNone) return;
    r.cycles(150);
    if (twin == 0) {
      kept_tap = tap;
      wake_at  = r.now();
      r.write(kCtrl, kOn);
      lock_at = r.run_until(locked, kRelockBudget + 1);
      r.cycles(300);
      c.expect(r.always([&](const Sample &s) { return static_cast<int>(s.o.vsel) == tap; },
                        refresh_at),
               "tap changed after the aborted refresh");
      c.expect(r.trace.at(wake_at + 1).o.csel == 1 && r.trace.at(wake_at + 1).o.pchg,
               "refresh not aborted at the exit edge");
      c.expect(r.rises(cold_low, wake_at) == 0, "a search ran after the exit");
      c.expect(lock_at != kNone, fmt("no lock within %d cycles of the exit", kRelockBudget));
    } else {
      r.cycles(200);
      finished_tap = static_cast<int>(r.trace.back().o.vsel);
    }
  }
  c.expect(finished_tap != kept_tap, "the finished refresh left the tap unchanged too");
  c.note(fmt("tap kept %d, finished refresh %d", kept_tap, finished_tap));
  if (lock_at != kNone) c.note(fmt("relock at cycle %zu", lock_at - wake_at));
}

void case_drift_in_standby(Check &c)
{
  // The ring slows by 1 % each 10 us while in standby, so each refresh must raise the tap.
  Run r(known_ring());
  cold_start(r, kOn, c);
  r.cycles(300);
  int    band     = static_cast<int>(r.trace.back().o.band);
  size_t sleep_at = r.now();
  double t0       = r.trace.back().t;
  double rate     = -0.01 / 10e-6;
  r.model.set_ring_drift(rate);
  r.write(kCtrl, kSleep);
  r.cycles(31e-6 * kFref);

  // each refresh ends 222 cycles after its low count starts
  int    refreshes = 0;
  double worst     = 0;
  int    last_tap  = -1;
  bool   rising    = true;
  for (size_t i = sleep_at + 1; i < r.trace.size(); ++i) {
    if (!(refresh_low(r.trace[i]) && !refresh_low(r.trace[i - 1]))) continue;
    size_t end = i + 230;
    if (end >= r.trace.size()) break;
    ++refreshes;
    double mid   = r.trace[i + 110].t;
    double scale = 1 + rate * (mid - t0);
    double want  = known_tap(band, scale, kTop);
    int    got   = static_cast<int>(r.trace[end].o.vsel);
    worst        = std::max(worst, std::fabs(got - want));
    if (last_tap >= 0 && got <= last_tap) rising = false;
    last_tap = got;
  }
  c.expect(refreshes == 4, fmt("%d refreshes in 31 us, want 4", refreshes));
  c.expect(rising, "tap did not rise at each refresh");
  c.expect(worst <= 2.5, fmt("tap %.2f codes from the drifted ring's", worst));
  c.note(fmt("worst tap error %.2f codes, last tap %d", worst, last_tap));

  size_t wake_at = r.now();
  r.write(kCtrl, kOn);
  size_t lock_at = r.run_until(locked, kRelockBudget + 1);
  c.expect(lock_at != kNone, fmt("no lock within %d cycles of the exit", kRelockBudget));
  c.expect(r.rises(cold_low, sleep_at) == 0, "a search ran");
  if (lock_at != kNone) c.note(fmt("relock at cycle %zu", lock_at - wake_at));
}

// ------------------------------------------------------------------------------------------
// ring moved in standby
// ------------------------------------------------------------------------------------------
// Locked, then in standby with the ring scaled once the entry refresh has finished, held past
// the next refresh and woken. The refresh must step the kept band toward the target, so the
// exit relocks within the relock row and runs no search. A twin run with the divider ending
// each cycle at the programmed mean ratio gives the cycle from which 100 ppm holds, as the
// model bench's relock row measures it. band_step is the known step, or 0 where only its
// direction is known.
void standby_ring_scale(Check &c, const BlockParams &p, const std::string &name, double scale,
                        int band_step)
{
  size_t       lock_at = kNone, settle = kNone, wake_at = 0, sleep_at = 0;
  LogicOutputs before, kept;
  double       error = NAN;
  int          counts = 0;
  for (int twin = 0; twin < 2; ++twin) {
    Run r(p);
    r.model.set_ideal_divider(twin == 1);
    cold_start(r, kOn, c);
    r.cycles(300);
    before   = r.trace.back().o;
    sleep_at = r.now();
    r.write(kCtrl, kSleep);
    r.cycles(400);
    r.model.set_ring_scale(scale);
    r.cycles(3800);
    kept    = r.trace.back().o;
    wake_at = r.now();
    r.write(kCtrl, kOn);
    size_t lock = r.run_until(locked, kRelockBudget + 1);
    r.cycles(600);
    if (twin == 1) {
      settle = settle_cycle(r.trace, wake_at);
      continue;
    }
    lock_at = lock;
    counts  = r.rises(refresh_low, sleep_at, wake_at);
    error   = r.freq_error_ppm(wake_at + kRelockBudget, 96);
    c.expect(r.rises(cold_low, sleep_at) == 0, fmt("%s: a search ran", name.c_str()));
    c.expect(lock_at != kNone,
             fmt("%s: no lock within %d cycles of the exit", name.c_str(), kRelockBudget));
    if (lock_at != kNone)
      c.expect(r.always(locked, lock_at), fmt("%s: lock dropped after relock", name.c_str()));
  }

  int  moved = static_cast<int>(kept.band) - static_cast<int>(before.band);
  bool right = band_step != 0 ? moved == band_step : (scale < 1 ? moved > 0 : moved < 0);
  c.expect(right, fmt("%s: band %u to %u, want a step %s", name.c_str(), before.band, kept.band,
                      band_step != 0 ? fmt("of %+d", band_step).c_str()
                                     : (scale < 1 ? "up" : "down")));
  c.expect(kept.vsel >= 8 && kept.vsel <= 119,
           fmt("%s: kept tap %u outside the usable range", name.c_str(), kept.vsel));
  c.expect(settle <= static_cast<size_t>(kRelockBudget),
           fmt("%s: 100 ppm held only from cycle %zu after the exit", name.c_str(), settle));
  c.note(fmt("%s band %u to %u tap %u to %u in %d counts, lock at cycle %zu, 100 ppm from "
             "cycle %zu, error over cycles 204 to 300 %.0f ppm",
             name.c_str(), before.band, kept.band, before.vsel, kept.vsel, counts,
             lock_at == kNone ? 0 : lock_at - wake_at, settle, error));
}

void case_standby_ring_slow(Check &c)
{
  standby_ring_scale(c, known_ring(), "known ring", 0.90, 1);
  standby_ring_scale(c, corner_params("ss"), "ss", 0.90, 0);
}

void case_standby_ring_fast(Check &c)
{
  standby_ring_scale(c, known_ring(), "known ring", 1.10, -1);
  standby_ring_scale(c, corner_params("ss"), "ss", 1.10, 0);
}

void case_exit_mid_band_step(Check &c)
{
  // The ring slows by 10 % in standby and the exit comes just after the refresh has stepped
  // the band. The exit must bring back the band and tap from before that refresh.
  Run r(known_ring());
  cold_start(r, kOn, c);
  r.cycles(300);
  size_t sleep_at = r.now();
  r.write(kCtrl, kSleep);
  r.cycles(400);
  LogicOutputs kept = r.trace.back().o;
  r.model.set_ring_scale(0.90);
  size_t step_at = r.run_until([&](const Sample &s) { return s.o.band != kept.band; }, 3800);
  c.expect(step_at != kNone, "the refresh never stepped the band");
  if (step_at == kNone) return;
  r.cycles(20);
  size_t wake_at = r.now();
  r.write(kCtrl, kOn);
  r.cycles(40);

  const LogicOutputs &o = r.trace.at(wake_at + 1).o;
  c.expect(r.trace.at(wake_at).o.csel == 0 && r.trace.at(wake_at).o.cal,
           "the exit did not come inside the count after the step");
  c.expect(o.band == kept.band && o.vsel == kept.vsel,
           fmt("band %u tap %u after the exit, want %u and %u", o.band, o.vsel, kept.band,
               kept.vsel));
  c.expect(o.csel == 1 && o.pchg && o.en_cp && !o.en_pfd,
           "refresh not aborted into the wake step at the exit edge");
  c.expect(r.rises(cold_low, sleep_at) == 0, "a search ran");
  c.note(fmt("band %u stepped to %u at cycle %zu of standby, back to %u tap %u at the exit",
             kept.band, r.trace[step_at].o.band, step_at - sleep_at, o.band, o.vsel));
}

void case_refresh_bank_end(Check &c)
{
  // The ring halved or doubled in standby runs the refresh to the end of the bank, where the
  // tap is clamped to the nearer end of the usable range, 8 or 119.
  struct End {
    double scale;
    unsigned band, tap;
  };
  for (const End &e : {End{0.5, 15, 119}, End{2.0, 0, 8}}) {
    Run r(known_ring());
    cold_start(r, kOn, c);
    r.cycles(300);
    size_t sleep_at = r.now();
    r.write(kCtrl, kSleep);
    r.cycles(400);
    r.model.set_ring_scale(e.scale);
    r.cycles(5400);
    const LogicOutputs &o = r.trace.back().o;
    int counts            = r.rises(refresh_low, sleep_at);
    c.expect(o.band == e.band && o.vsel == e.tap,
             fmt("ring x%.1f: band %u tap %u, want %u and %u", e.scale, o.band, o.vsel, e.band,
                 e.tap));
    c.expect(r.rises(cold_low, sleep_at) == 0, fmt("ring x%.1f: a search ran", e.scale));
    c.note(fmt("ring x%.1f band %u tap %u after %d counts", e.scale, o.band, o.vsel, counts));
  }
}

void case_restart(Check &c)
{
  // The ring runs at half speed from the first release, so no window can be clean. It is
  // restored when the prescaler is held again for the second search.
  Run    r(known_ring());
  r.cycles(2);
  size_t at = r.now();
  r.write(kCtrl, kOn);
  size_t release_at = r.run_until(released, kColdBudget);
  c.expect(release_at != kNone, "no release");
  if (release_at == kNone) return;
  r.model.set_ring_scale(0.5);
  size_t held_at = r.run_until([](const Sample &s) { return s.o.presc_rst; }, 2 * kRestart);
  r.model.set_ring_scale(1.0);
  c.expect(held_at != kNone, "no search after the restart timeout");
  if (held_at == kNone) return;
  size_t wait = held_at - release_at;
  c.expect(wait >= static_cast<size_t>(kRestart) && wait <= static_cast<size_t>(kRestart) + 2,
           fmt("search again %zu cycles after release, want %d", wait, kRestart));
  size_t lock_at = r.run_until(locked, kColdBudget);
  r.cycles(300);
  c.expect(r.rises(cold_low, at) == 2, fmt("%d calibrations, want 2", r.rises(cold_low, at)));
  c.expect(lock_at != kNone, "no lock after the second search");
  c.expect(r.first([](const Sample &s) { return s.o.lock; }, at) >= held_at,
           "lock set before the restart");
  c.expect(r.first([](const Sample &s) { return s.o.cal_fail; }, at) == kNone, "cal_fail set");
  c.note(fmt("search again after %zu cycles", wait));
}

void case_ring_short(Check &c)
{
  // Band 9 at tt is overridden and spread is off. Once the prescaler is released the ring is
  // scaled so that it runs 0.5 % short of 5.000 GHz with vctrl held at the pump's upper limit,
  // so the loop slips a reference cycle about every 200 cycles. No three windows in a row can
  // be clean, so lock never rises and the restart timer sets cal_fail.
  BlockParams p    = corner_params("tt");
  const int   band = 9;
  double      scale = 0.995 * kTop / p.ring_freq(band, p.vctrl_max);
  Run         r(p);
  r.write(kBand, 0x80 | band);
  r.cycles(2);
  size_t at = r.now();
  r.write(kCtrl, 0x01);
  size_t release_at = r.run_until(released, kColdBudget);
  c.expect(release_at != kNone, "no release");
  if (release_at == kNone) return;
  r.model.set_ring_scale(scale);
  r.cycles(3000);

  size_t fail_at = r.first([](const Sample &s) { return s.o.cal_fail; }, at);
  c.expect(fail_at != kNone && fail_at - release_at <= 330,
           fail_at == kNone ? std::string("cal_fail never set")
                            : fmt("cal_fail %zu cycles after the release, want 330 at most",
                                  fail_at - release_at));
  c.expect(r.first(locked, at) == kNone, "lock set");
  c.expect(r.rises(cold_low, at) == 1, fmt("%d calibrations, want 1", r.rises(cold_low, at)));
  c.expect(r.always([&](const Sample &s) { return static_cast<int>(s.o.band) == band; }, at + 2),
           "band left its override");

  // slips seen as the ring's phase falling behind the reference
  const Sample &first = r.trace[release_at + 40], &last = r.trace.back();
  double slips = (last.t - first.t) * kFref - (last.ring_phase - first.ring_phase) / kTopRatio;
  double vmax  = 0;
  for (size_t i = release_at; i < r.trace.size(); ++i) vmax = std::max(vmax, r.trace[i].vctrl);
  c.expect(slips >= 5, fmt("only %.1f reference cycles slipped, the ring is not short", slips));
  if (fail_at != kNone) c.note(fmt("cal_fail %zu cycles after the release", fail_at - release_at));
  c.note(fmt("ring x%.4f, vctrl up to %.3f V (limit %.3f V), %.1f cycles slipped in %zu", scale,
             vmax, p.vctrl_max, slips, r.trace.size() - release_at - 40));
}

// ------------------------------------------------------------------------------------------
// band search
// ------------------------------------------------------------------------------------------
// The spread's centre is placed at fraction x of the step from band 8 to band 9 of a known
// ring with bands `step` apart, and the ring is moved by `error` counts of the 12-cycle
// search count, over eight gate phases across two ring cycles. The search must choose band
// 8 or 9, and the nearer one unless the target lies within 1 + |error| counts of the
// midpoint between them. Returns the worst distance of the chosen band from the target in %.
const double kSearchCount = 12 * kCentre / (2 * kFref);   // 99.75

double search_choice(Check &c, double step, double error)
{
  double worst = 0;
  for (double x : {0.1, 0.25, 0.4, 0.5, 0.6, 0.75, 0.9}) {
    double slack   = (1 + std::fabs(error)) / kSearchCount;
    bool   either  = std::fabs((x - 0.5) * std::log(step)) <= slack;
    int    nearest = x < 0.5 ? 8 : 9;
    for (int k = 0; k < 8; ++k) {
      double phase = k / 4.0;
      Run    r(known_ring(step));
      r.model.set_ring_scale(std::pow(step, -x) * (1 + error / kSearchCount));
      r.model.set_count_phase(phase);
      r.cycles(2);
      r.write(kCtrl, kOn);
      size_t low_at = r.run_until(cold_low, kColdBudget);
      c.expect(low_at != kNone, fmt("step %.3f x %.2f: no low count", step, x));
      if (low_at == kNone) return NAN;
      int band = static_cast<int>(r.trace[low_at].o.band);
      c.expect(either ? (band == 8 || band == 9) : band == nearest,
               fmt("step %.3f x %.2f error %+.0f phase %.2f: band %d, want %s", step, x, error,
                   phase, band, either ? "8 or 9" : (nearest == 8 ? "8" : "9")));
      double off = std::fabs(((band == 9) ? 1 - x : -x) * std::log(step)) * 100;
      worst      = std::max(worst, off);
    }
  }
  return worst;
}

void case_count_phase(Check &c)
{
  // The count gate's phase against the ring is swept over one cnt cycle. The tap is held to
  // +-1 count on each of the low and high counts, and the trim to the codes that D +-2 gives.
  BlockParams p        = known_ring();
  const int   band     = 8;
  double      n_low    = known_freq(band, 0.2) * 100 / (2 * kFref);
  double      n_high   = known_freq(band, 0.5) * 100 / (2 * kFref);
  double      chord    = n_high - n_low;
  double      x        = (kTopCount - n_low) / chord;
  double      tap_want = 127 * x;
  double      tap_room = 127 / chord * (std::fabs(1 - x) + std::fabs(x)) * 1.0 + 0.5;
  auto        trim_of  = [](double d) {
    double k = std::round(std::log(7600 / (36 * d)) / std::log(1.12));
    return static_cast<int>(std::min(7.0, std::max(0.0, k)));
  };
  int    trim_lo = trim_of(chord + 2), trim_hi = trim_of(chord - 2);
  double kvco    = known_freq(band, 0.5) - known_freq(band, 0.2);
  kvco /= 0.3;

  double      worst_tap = 0, worst_trim = 0;
  double      tap_phase = 0, trim_phase = 0;
  int         worst_code = -1;
  std::string outcomes;
  for (int i = 0; i < 16; ++i) {
    double phase = i / 8.0;
    Run    r(p);
    r.model.set_count_phase(phase);
    r.cycles(2);
    r.write(kCtrl, kOn);
    size_t pre = r.run_until(precharge, kColdBudget);
    c.expect(pre != kNone, fmt("no precharge at phase %.3f", phase));
    if (pre == kNone) return;
    const LogicOutputs &o = r.trace[pre].o;
    c.expect(static_cast<int>(o.band) == band, fmt("band %u at phase %.3f", o.band, phase));
    std::string outcome = fmt(" %u/%u", o.vsel, o.trim);
    if (outcomes.find(outcome) == std::string::npos) outcomes += outcome;
    double tap_error  = o.vsel - tap_want;
    double icp        = p.pump_current(static_cast<int>(o.trim));
    double trim_error = icp * kvco / 152e-6 / 1e9 - 1;
    if (keep_worst(worst_tap, tap_error)) tap_phase = phase;
    if (keep_worst(worst_trim, trim_error)) {
      trim_phase = phase;
      worst_code = static_cast<int>(o.trim);
    }
    c.expect(std::fabs(tap_error) <= tap_room,
             fmt("tap %u at phase %.3f, want %.2f +- %.2f", o.vsel, phase, tap_want, tap_room));
    c.expect(static_cast<int>(o.trim) >= trim_lo && static_cast<int>(o.trim) <= trim_hi,
             fmt("trim %u at phase %.3f, want %d to %d", o.trim, phase, trim_lo, trim_hi));
  }
  c.note(fmt("D %.1f, tap/trim seen%s", chord, outcomes.c_str()));
  c.note(fmt("worst tap error %+.2f codes at phase %.3f", worst_tap, tap_phase));
  c.note(fmt("worst trim error %+.1f %% (code %d) at phase %.3f", 100 * worst_trim, worst_code,
             trim_phase));

  // band search at the count's own resolution
  for (double step : {1.058, 1.06})
    c.note(fmt("search with bands %.1f %% apart: chosen band within %.2f %% of the target",
               100 * (step - 1), search_choice(c, step, 0)));
}

void case_count_errors(Check &c)
{
  // Count errors of +-3 are injected into the low and high counts in both orders by moving
  // the ring's scale just before each gate. The ring runs 1 % fast, so the lock voltage sits
  // off mid and the two orders move the tap and the chord differently.
  BlockParams p     = known_ring();
  const double base = 1.01;
  const int    band = 8;
  double n_low  = base * known_freq(band, 0.2) * 100 / (2 * kFref);
  double n_high = base * known_freq(band, 0.5) * 100 / (2 * kFref);
  auto trim_of = [](double d) {
    double k = std::round(std::log(7600 / (36 * d)) / std::log(1.12));
    return static_cast<int>(std::min(7.0, std::max(0.0, k)));
  };
  std::string seen;
  for (int order = 0; order < 2; ++order) {
    double e_low  = order ? -3 : 3;
    double e_high = -e_low;
    Run    r(p);
    r.model.set_ring_scale(base);
    r.write(kCtrl, kOn);
    size_t low_at = r.run_until(cold_low, kColdBudget);
    c.expect(low_at != kNone, "no low count");
    if (low_at == kNone) return;
    r.model.set_ring_scale(base * (1 + e_low / n_low));
    r.run_until([](const Sample &s) { return s.o.csel == 2; }, 200);
    r.model.set_ring_scale(base * (1 + e_high / n_high));
    size_t pre = r.run_until(precharge, 200);
    r.model.set_ring_scale(base);
    c.expect(pre != kNone, "no precharge");
    if (pre == kNone) return;
    const LogicOutputs &o = r.trace[pre].o;

    double nl = n_low + e_low, nh = n_high + e_high, d = nh - nl, x = (kTopCount - nl) / d;
    double want = 127 * x;
    double room = 127 / d * (std::fabs(1 - x) + std::fabs(x)) + 0.5;
    int    lo = trim_of(d + 2), hi = trim_of(d - 2);
    c.expect(std::fabs(o.vsel - want) <= room,
             fmt("order %d tap %u, want %.2f +- %.2f", order, o.vsel, want, room));
    c.expect(static_cast<int>(o.trim) >= lo && static_cast<int>(o.trim) <= hi,
             fmt("order %d trim %u, want %d to %d", order, o.trim, lo, hi));
    seen += fmt("%slow %+.0f high %+.0f: tap %u (%.2f) trim %u", order ? ", " : "", e_low,
                e_high, o.vsel, want, o.trim);
  }
  c.note(seen);

  // band search with one count of error either way
  for (double step : {1.058, 1.06})
    for (double error : {1.0, -1.0})
      c.note(fmt("search with bands %.1f %% apart, %+.0f count: chosen band within %.2f %% of "
                 "the target", 100 * (step - 1), error, search_choice(c, step, error)));
}

void case_precharge_aim(Check &c)
{
  // The predicted tap aims at the ratio the modulator starts from: the spread's top, its
  // bottom when held there (at two depths), or the integer ratio. The known ring's tap for
  // that frequency is allowed one count of error on each of the low and high counts.
  struct Aim {
    unsigned    ctrl, step;
    double      ratio;
    const char *name;
  };
  auto bottom = [](unsigned step) { return 16 + (kFracTop - 4800.0 * step) / kFracScale; };
  const Aim aims[] = {{kOn, 291, kTopRatio, "spread top"},
                      {0x23, 291, bottom(291), "held at the bottom"},
                      {0x23, 326, bottom(326), "held at the bottom, step 326"},
                      {0x09, 291, 16.0, "integer 16"},
                      {0x19, 291, 17.0, "integer 17"}};
  std::string seen;
  for (const Aim &a : aims) {
    Run r(known_ring());
    if (a.step != 291) {
      r.write(kStepLo, a.step & 0xff);
      r.write(kStepHi, a.step >> 8);
    }
    r.cycles(2);
    r.write(kCtrl, a.ctrl);
    size_t pre = r.run_until(precharge, kColdBudget);
    c.expect(pre != kNone, fmt("%s: no precharge", a.name));
    if (pre == kNone) continue;
    const LogicOutputs &o = r.trace[pre].o;
    int    band   = static_cast<int>(o.band);
    double freq   = a.ratio * kFref;
    double n_low  = known_freq(band, 0.2) * 100 / (2 * kFref);
    double n_high = known_freq(band, 0.5) * 100 / (2 * kFref);
    double x      = (50 * a.ratio - n_low) / (n_high - n_low);
    double room   = 127 / (n_high - n_low) * (std::fabs(1 - x) + std::fabs(x)) + 0.5;
    double want   = known_tap(band, 1, freq);
    c.expect(std::fabs(o.vsel - want) <= room,
             fmt("%s: tap %u in band %d, want %.2f +- %.2f", a.name, o.vsel, band, want, room));
    seen += fmt("%s%s band %d tap %u (%.2f)", seen.empty() ? "" : ", ", a.name, band, o.vsel,
                want);
  }
  c.note(seen);
}

void case_integer_modes(Check &c)
{
  Run    r(known_ring());
  size_t at = 0;
  cold_start(r, kOn, c, &at);
  r.cycles(200);

  struct Step {
    unsigned    ctrl;
    int         band;
    int         mc;
    const char *name;
  };
  const Step steps[] = {{0x09, 7, 0, "integer 16"}, {0x19, 8, 1, "integer 17"},
                        {kOn, 8, -1, "spread"}};
  for (const Step &s : steps) {
    int    before = r.rises(cold_low, at);
    size_t w      = r.now();
    r.write(kCtrl, s.ctrl);
    r.run_until([](const Sample &x) { return !x.o.lock; }, 4);
    size_t lock_at = r.run_until(locked, kColdBudget);
    r.cycles(200);
    c.expect(r.rises(cold_low, at) == before + 1, fmt("no search at %s", s.name));
    c.expect(lock_at != kNone, fmt("no lock within %d cycles at %s", kColdBudget, s.name));
    if (lock_at == kNone) continue;
    const Sample &e = r.trace.back();
    c.expect(static_cast<int>(e.o.band) == s.band,
             fmt("band %u at %s, want %d", e.o.band, s.name, s.band));
    if (s.mc >= 0)
      c.expect(r.always([&](const Sample &x) { return static_cast<int>(x.o.mc) == s.mc; },
                        lock_at),
               fmt("mc moved at %s", s.name));
    c.note(fmt("%s band %u, %.0f ppm, lock %zu cycles", s.name, e.o.band,
               r.freq_error_ppm(r.now() - 1, 96), lock_at - w));
  }
}

void case_spread_changes(Check &c)
{
  Run    r(known_ring());
  size_t at = 0;
  cold_start(r, kOn, c, &at);
  r.cycles(300);

  const double bottom326 = (kFracTop - 4800.0 * 326) / kFracScale;
  struct Step {
    unsigned    addr, data;
    double      mean;
    const char *name;
  };
  const Step steps[] = {{kCtrl, 0x01, 2.0 / 3, "spread off"},
                        {kCtrl, kOn, -1, "spread on"},
                        {kStepLo, 0x46, -1, "step low byte"},
                        {kStepHi, 0x01, -1, "step high bits"},
                        {kCtrl, 0x23, bottom326, "hold at bottom"},
                        {kCtrl, kOn, -1, "released from bottom"}};
  for (const Step &s : steps) {
    r.write(s.addr, s.data);
    r.cycles(600);
    c.expect(r.trace.back().o.lock, fmt("not locked 600 cycles after %s", s.name));
    if (s.mean >= 0) {
      double m = mc_mean(r.trace, 300);
      c.expect(std::fabs(m - s.mean) <= 0.004,
               fmt("mc mean %.4f after %s, want %.4f", m, s.name, s.mean));
    }
  }
  c.expect(r.rises(cold_low, at) == 1, fmt("%d calibrations, want 1", r.rises(cold_low, at)));
}

void case_mc_first_edge(Check &c)
{
  // integer 17 holds mc at 1 from the write on, the fractional mode starts its accumulator
  // with the first div edge. mc is read at each reference edge against the value it must
  // hold after the div edges counted so far, since in lock two div edges can fall between
  // two reference edges.
  for (int mode = 0; mode < 2; ++mode) {
    Run r(known_ring());
    r.cycles(2);
    size_t at = r.now();
    r.write(kCtrl, mode ? 0x19 : kOn);
    size_t rel = r.run_until(released, kColdBudget);
    c.expect(rel != kNone, "no release");
    if (rel == kNone) return;
    r.cycles(40);
    std::vector<std::pair<uint64_t, int>> seen;
    int doubled = 0;
    for (size_t i = rel; i < r.trace.size(); ++i) {
      uint64_t d = r.trace[i].div_cycles, p = r.trace[i - 1].div_cycles;
      if (i == rel) p = 0;
      if (d > p + 1) ++doubled;
      if (d != p) seen.emplace_back(d, r.trace[i].o.mc);
    }
    uint64_t edges = seen.empty() ? 0 : seen.back().first;
    std::vector<int> want;
    if (mode) {
      want.assign(edges, 1);
      c.expect(r.always([](const Sample &s) { return s.o.mc; }, at + 2),
               "mc not 1 from the write of integer 17");
    } else {
      double acc = 0;
      for (uint64_t k = 0; k < edges; ++k) {
        acc += kFracTop - 291.0 * static_cast<double>(k);
        want.push_back(acc >= kFracScale);
        if (acc >= kFracScale) acc -= kFracScale;
      }
    }
    std::string got_s, want_s;
    int         wrong = 0;
    for (const auto &e : seen) {
      int w = want[e.first - 1];
      if (e.second != w) ++wrong;
      if (got_s.size() < 12) {
        got_s += static_cast<char>('0' + e.second);
        want_s += static_cast<char>('0' + w);
      }
    }
    c.expect(seen.size() >= 30, fmt("only %zu reference edges with a new div edge", seen.size()));
    c.expect(seen.empty() || seen.front().first == 1, "the first div edge was not seen alone");
    c.expect(wrong == 0, fmt("%s mc wrong at %d of %zu edges, first %s, want %s",
                             mode ? "integer 17" : "spread", wrong, seen.size(), got_s.c_str(),
                             want_s.c_str()));
    c.note(fmt("%s mc from the first div edge %s, %d reference cycles with two div edges",
               mode ? "integer 17" : "spread", got_s.c_str(), doubled));
  }
}

void case_no_pump_before_compare(Check &c)
{
  // Cold start, then a standby exit. The cold path turns the pump on with the 22-cycle
  // precharge and the exit with its 12-cycle wake step, and the detector comes on one cycle
  // before the release, so no charge reaches the filter before the first comparison.
  Run    r(known_ring());
  size_t at = 0;
  cold_start(r, kOn, c, &at);
  r.cycles(200);
  size_t sleep_at = r.now();
  r.write(kCtrl, kSleep);
  r.cycles(400);
  size_t wake_at = r.now();
  r.write(kCtrl, kOn);
  r.run_until(locked, kRelockBudget);
  r.cycles(100);

  int cold   = check_pump_order(c, r, "cold lock", at, sleep_at, kPrecharge + 1);
  int relock = check_pump_order(c, r, "relock", wake_at, r.now(), kWake + 1);
  c.expect(cold == 1 && relock == 1, fmt("%d and %d releases, want 1 and 1", cold, relock));
}

void case_enable_alone(Check &c)
{
  for (unsigned ctrl : {0x01u, kOn}) {
    Run    r(known_ring());
    size_t at      = 0;
    size_t lock_at = cold_start(r, ctrl, c, &at);
    c.expect(r.rises(cold_low, at) == 1, fmt("CTRL 0x%02x gave %d calibrations", ctrl,
                                              r.rises(cold_low, at)));
    if (lock_at != kNone) c.note(fmt("CTRL 0x%02x lock at cycle %zu", ctrl, lock_at - at));
  }
}

void case_code_overrides(Check &c)
{
  // Band, trim and tap written before the enable hold through the lock. With all three set
  // nothing is left to count, and with any two the calibration runs once and leaves the
  // written codes alone.
  struct Set {
    bool        band, trim, vsel;
    int         calibrations;
    const char *name;
  };
  const Set sets[] = {{true, true, true, 0, "band, trim and tap"},
                      {true, true, false, 1, "band and trim"},
                      {true, false, true, 1, "band and tap"},
                      {false, true, true, 1, "trim and tap"}};
  for (const Set &set : sets) {
    Run r(known_ring());
    if (set.band) r.write(kBand, 0x88);
    if (set.trim) r.write(kTrim, 0x83);
    if (set.vsel) r.write(kVsel, 0xc0);
    r.cycles(2);
    size_t at      = 0;
    size_t lock_at = cold_start(r, kOn, c, &at);
    r.cycles(300);
    auto held = [&](const Sample &s) {
      return (!set.band || s.o.band == 8) && (!set.trim || s.o.trim == 3) &&
             (!set.vsel || s.o.vsel == 64);
    };
    int calibrations = r.rises(cold_low, at);
    c.expect(r.always(held, at), fmt("%s: a code left its override", set.name));
    c.expect(calibrations == set.calibrations,
             fmt("%s: %d calibrations, want %d", set.name, calibrations, set.calibrations));
    c.expect(r.first([](const Sample &s) { return s.o.cal_fail; }, at) == kNone,
             fmt("%s: cal_fail set", set.name));
    if (lock_at != kNone) c.note(fmt("%s lock at cycle %zu", set.name, lock_at - at));
  }
}

void case_override_short_path(Check &c)
{
  // With band, trim and tap overridden, CTRL alone runs the start, the precharge and the
  // release, and nothing is counted. Band 8 of the known ring meets 5.000 GHz at tap 66.
  Run r(known_ring());
  r.write(kBand, 0x88);
  r.write(kTrim, 0x85);
  r.write(kVsel, 0x80 | 66);
  r.cycles(2);
  size_t at      = 0;
  size_t lock_at = cold_start(r, kOn, c, &at);
  r.cycles(600);

  size_t release_at = r.first(released, at);
  size_t want       = at + kStartCycles + kPrecharge + 2;
  c.expect(release_at == want, release_at == kNone ? std::string("no release") :
           fmt("release %zu cycles after the write, want %zu", release_at - at, want - at));
  c.expect(r.always([](const Sample &s) { return s.o.csel == 1; }, at),
           "vcal left its mid tap, so a count ran");
  check_pump_order(c, r, "short path", at, r.now(), kPrecharge + 1);
  auto held = [](const Sample &s) { return s.o.band == 8 && s.o.trim == 5 && s.o.vsel == 66; };
  c.expect(r.always(held, at), "a code left its override");
  c.expect(r.first([](const Sample &s) { return s.o.cal_fail; }, at) == kNone, "cal_fail set");
  if (lock_at != kNone) {
    c.expect(r.always(locked, lock_at), "lock dropped after it was first set");
    c.note(fmt("release at cycle %zu, lock at cycle %zu", release_at - at, lock_at - at));
  }
  c.note(fmt("error over cycles 504 to 600 %.0f ppm", r.freq_error_ppm(at + 600, 96)));
}

void case_test_overrides(Check &c)
{
  // A test write reaches the outputs one edge after the edge that takes it, once the
  // output flops have left reset.
  Run r(known_ring());
  r.cycles(4);
  size_t w1 = r.now();
  r.write(kTestEn, 0xff);
  size_t w2 = r.now() + 1;
  r.write(kTestCal, 0x9e);
  r.cycles(4);
  auto all_on = [](const Sample &s) {
    return s.o.en_bias && s.o.en_vco && s.o.en_buf && s.o.en_presc && s.o.en_cp && s.o.en_pfd &&
           s.o.en_drv;
  };
  auto forced = [](const Sample &s) {
    return !s.o.presc_rst && s.o.cal && s.o.csel == 3 && s.o.pchg;
  };
  c.expect(!all_on(r.trace.at(w1)) && all_on(r.trace.at(w1 + 1)),
           "TEST_EN not on the outputs one edge after its write");
  c.expect(!forced(r.trace.at(w2)) && forced(r.trace.at(w2 + 1)),
           "TEST_CAL not on the outputs one edge after its write");
  c.expect(r.trace.back().div_cycles > 0, "the forced release left div stopped");

  size_t w3 = r.now();
  r.write(kTestEn, 0x00);
  r.write(kTestCal, 0x05);
  r.cycles(4);
  c.expect(!all_on(r.trace.at(w3 + 1)) && r.trace.at(w3 + 2).o.presc_rst,
           "outputs not back with the sequencer after the overrides");
}

void case_bad_writes(Check &c)
{
  // Unused addresses and reserved bits against the same number of writes that change nothing.
  const std::vector<std::pair<unsigned, unsigned>> bad = {
      {0x8, 0xff}, {0x9, 0xff}, {0xa, 0xff}, {0xb, 0xff}, {0xc, 0xff}, {0xd, 0xff},
      {0xe, 0xff}, {0xf, 0xff}, {kCtrl, 0xc2}, {kBand, 0x78}, {kTrim, 0x7c},
      {kStepHi, 0xfd}, {kTestCal, 0x65}};
  std::vector<Sample> traces[2];
  for (int twin = 0; twin < 2; ++twin) {
    Run r(known_ring());
    r.cycles(2);
    for (const auto &w : bad) r.write(twin ? w.first : kCtrl, twin ? w.second : 0x02);
    r.write(kCtrl, twin ? 0xc3 : kOn);
    r.cycles(1000);
    traces[twin] = r.trace;
  }
  size_t n = std::min(traces[0].size(), traces[1].size()), diff = kNone;
  for (size_t i = 0; i < n && diff == kNone; ++i) {
    const LogicOutputs &a = traces[0][i].o, &b = traces[1][i].o;
    if (a.band != b.band || a.trim != b.trim || a.csel != b.csel || a.vsel != b.vsel ||
        a.mc != b.mc || a.cal != b.cal || a.pchg != b.pchg || a.en_bias != b.en_bias ||
        a.en_vco != b.en_vco || a.en_buf != b.en_buf || a.en_presc != b.en_presc ||
        a.presc_rst != b.presc_rst || a.en_cp != b.en_cp || a.en_pfd != b.en_pfd ||
        a.en_drv != b.en_drv || a.lock != b.lock || a.cal_fail != b.cal_fail)
      diff = i;
  }
  c.expect(n > 1000, "runs too short");
  c.expect(diff == kNone, fmt("outputs differ from cycle %zu", diff));
  c.expect(traces[1].back().o.lock, "no lock after the bad writes");
}

// ==========================================================================================
// Bench self-test
// ==========================================================================================
// Known answers for the trace measurements and the parameter loader. A failure here means
// the bench cannot be trusted, so it stops before any case.
bool self_test()
{
  bool ok   = true;
  auto need = [&](bool good, const char *what) {
    if (!good) std::printf("error: bench self-test: %s\n", what);
    ok = ok && good;
  };

  // a ring 100 ppm fast at the spread's centre ratio, mc pattern 0 1 1 0 1
  Trace s;
  for (int i = 0; i < 400; ++i) {
    Sample x;
    x.ratio      = 16.625;
    x.ring_phase = i * 16.625 * (1 + 100e-6);
    x.o.mc       = (i % 5 == 1 || i % 5 == 2 || i % 5 == 4);
    s.push_back(x);
  }
  need(std::fabs(freq_error_ppm(s, 399, 96) - 100) < 0.01, "frequency error of a 100 ppm ring");
  need(std::isnan(freq_error_ppm(s, 50, 96)), "frequency error before its window");
  need(std::fabs(mc_mean(s, 300) - (0.625 + 16.625e-4)) < 1e-9, "mean fraction of the ring");
  auto mc = [](const Sample &x) { return x.o.mc; };
  need(count_rises(s, mc, 0, 10) == 4, "rises of 0 1 1 0 1 0 1 1 0 1");
  need(first_index(s, mc, 0) == 1 && first_index(s, mc, 3) == 4, "first index");
  need(holds_over(s, mc, 1, 3) && !holds_over(s, mc, 1, 4), "holds over a span");

  // the larger magnitude wins in either order and whatever its sign
  double w1 = 0, w2 = 0;
  keep_worst(w1, 0.3);
  keep_worst(w1, -0.7);
  keep_worst(w2, -0.7);
  keep_worst(w2, 0.3);
  need(w1 == -0.7 && w2 == -0.7, "worst of 0.3 and -0.7 in both orders");

  // a missing or garbled parameter file must not load
  bool missing = false, garbled = false;
  try {
    corner_params("nokit");
  } catch (const std::exception &) {
    missing = true;
  }
  try {
    BlockParams::parse("fref = 3oo\n", "garbled");
  } catch (const std::exception &) {
    garbled = true;
  }
  need(missing, "a missing parameter file loads");
  need(garbled, "a garbled parameter file loads");

  try {
    known_ring();
  } catch (const std::exception &e) {
    need(false, "the known ring does not load");
  }
  return ok;
}

}  // namespace

// ==========================================================================================
// Main
// ==========================================================================================
int main()
{
  if (!self_test()) return 1;

  for (const char *corner : {"tt", "ss", "ff"})
    run_case(std::string("cold_lock_") + corner,
             [&](Check &c) { case_cold_lock(c, corner); });
  run_case("ring_2pct_slow", case_ring_slow);
  run_case("band15_override_ff", case_band15_override);
  run_case("standby_in_lock", case_standby_in_lock);
  run_case("exit_mid_refresh", case_exit_mid_refresh);
  run_case("drift_in_standby", case_drift_in_standby);
  run_case("ring_0.90_in_standby", case_standby_ring_slow);
  run_case("ring_1.10_in_standby", case_standby_ring_fast);
  run_case("exit_mid_band_step", case_exit_mid_band_step);
  run_case("refresh_bank_end", case_refresh_bank_end);
  run_case("restart_no_clean_window", case_restart);
  run_case("ring_0.5pct_short", case_ring_short);
  run_case("count_gate_phase", case_count_phase);
  run_case("count_error_orders", case_count_errors);
  run_case("precharge_aim", case_precharge_aim);
  run_case("integer_16_17_locked", case_integer_modes);
  run_case("spread_depth_changes", case_spread_changes);
  run_case("mc_first_div_edge", case_mc_first_edge);
  run_case("no_pump_before_compare", case_no_pump_before_compare);
  run_case("enable_alone", case_enable_alone);
  run_case("code_overrides", case_code_overrides);
  run_case("override_short_path", case_override_short_path);
  run_case("test_overrides", case_test_overrides);
  run_case("bad_register_writes", case_bad_writes);

  std::printf("cases run: %d\n", g_cases);
  std::printf("failures = %d\n", g_failures);
  return 0;
}
