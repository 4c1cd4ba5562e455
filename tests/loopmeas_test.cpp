// ------------------------------------------------------------------------------------------
// loopmeas_test.cpp : synthetic loop runs with known answers for loopmeas
// ------------------------------------------------------------------------------------------
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double kVdd  = 0.7;
const double kFref = 300e6;
const double kTref = 1 / kFref;
const double kTop  = 11184811;
const double kStep = 291;
const double kRel  = 9.5 * kTref;  // release, just after reference edge 9

std::string g_prog;
std::string g_dir;
int         g_passed = 0;
int         g_failed = 0;

// ==========================================================================================
// Waveforms
// ==========================================================================================
// A clock is a list of corners, each a sample of the file, so loopmeas's linear interpolation
// is exact and every crossing is known in closed form.
struct Clock {
  std::vector<double> t, v;

  void pulse(double start, double edge, double high)
  {
    t.insert(t.end(), {start, start + edge, start + high, start + high + edge});
    v.insert(v.end(), {0, kVdd, kVdd, 0});
  }
  double at(double x) const
  {
    if (t.empty() || x <= t.front()) return 0;
    if (x >= t.back()) return v.back();
    size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
    double a = t[i - 1], b = t[i];
    return b > a ? v[i - 1] + (v[i] - v[i - 1]) * (x - a) / (b - a) : v[i];
  }
};

// a clock whose rising crossings of vdd/2 fall at the given times
Clock clock_at(const std::vector<double> &cross, double edge, double duty_time)
{
  Clock c;
  for (double x : cross) c.pulse(x - edge / 2, edge, duty_time);
  return c;
}

// reference edges at (k + 0.5) tref, 30 % duty, 25 ps edges
Clock reference(int cycles)
{
  std::vector<double> cross;
  for (int k = 0; k <= cycles; ++k) cross.push_back((k + 0.5) * kTref);
  return clock_at(cross, 25e-12, 0.3 * kTref);
}

// A vector is either a clock or a function sampled on the file's time grid.
struct Vec {
  const Clock                  *clock = nullptr;
  std::function<double(double)> f;
  double at(double t) const { return clock ? clock->at(t) : f(t); }
};

std::string write_file(const std::string &name, const std::vector<Vec> &vecs, double tend,
                       std::vector<double> grid)
{
  for (const auto &v : vecs)
    if (v.clock)
      for (double x : v.clock->t)
        if (x >= 0 && x <= tend) grid.push_back(x);
  grid.push_back(0);
  grid.push_back(tend);
  std::sort(grid.begin(), grid.end());
  grid.erase(std::unique(grid.begin(), grid.end()), grid.end());
  const std::string path = g_dir + "/" + name + ".txt";
  std::FILE        *f    = std::fopen(path.c_str(), "w");
  for (double t : grid) {
    if (t < 0 || t > tend) continue;
    for (const auto &v : vecs) std::fprintf(f, " %.17g %.17g", t, v.at(t));
    std::fprintf(f, "\n");
  }
  std::fclose(f);
  return path;
}

std::vector<double> uniform_grid(double tend, double dt)
{
  std::vector<double> g;
  for (double t = 0; t < tend; t += dt) g.push_back(t);
  return g;
}

// ==========================================================================================
// Programmed ratio, written out again for the test's own construction
// ==========================================================================================
double ratio_of(long k) { return 16 + (kTop - kStep * k) / 16777216.0; }

// programmed ring phase after x div cycles
double programmed(double x)
{
  double     sum = 0;
  const long n   = static_cast<long>(std::floor(x));
  for (long k = 0; k < n; ++k) sum += ratio_of(k);
  return sum + (x - n) * ratio_of(n);
}

// ==========================================================================================
// Running loopmeas
// ==========================================================================================
struct Run {
  int                           status = -1;
  std::map<std::string, double> fig;
  int                           lines = 0;
  std::string                   message;
};

Run run(const std::string &args)
{
  Run               r;
  const std::string err = g_dir + "/stderr.txt";
  const std::string cmd = "'" + g_prog + "' " + args + " 2>'" + err + "'";
  std::FILE        *p   = popen(cmd.c_str(), "r");
  if (!p) return r;
  char buf[512];
  while (std::fgets(buf, sizeof buf, p)) {
    char   name[128];
    double value;
    if (std::sscanf(buf, "%127s = %lf", name, &value) == 2) {
      r.fig[name] = value;
      ++r.lines;
    }
  }
  const int st = pclose(p);
  r.status     = WIFEXITED(st) ? WEXITSTATUS(st) : 128;
  std::ifstream e(err);
  std::getline(e, r.message);
  return r;
}

struct Case {
  std::string name;
  bool        ok  = true;
  std::string why = "";

  void near(const Run &r, const char *fig, double want, double tol)
  {
    if (r.status != 0) {
      fail("exit status " + std::to_string(r.status) + ": " + r.message);
      return;
    }
    auto it = r.fig.find(fig);
    if (it == r.fig.end()) {
      fail(std::string(fig) + " missing");
      return;
    }
    if (!(std::fabs(it->second - want) <= tol)) {
      std::ostringstream s;
      s.precision(10);
      s << fig << " = " << it->second << ", want " << want << " +- " << tol;
      fail(s.str());
    }
  }
  void fail(const std::string &what)
  {
    if (ok) why = what;
    ok = false;
  }
  void done()
  {
    std::printf("%-4s %s%s%s\n", ok ? "ok" : "FAIL", name.c_str(), ok ? "" : ": ", why.c_str());
    (ok ? g_passed : g_failed)++;
  }
};

void check_rejected(const std::string &name, const std::string &args)
{
  Case c{name};
  Run  r = run(args);
  if (r.status == 0) c.fail("exit status 0");
  if (r.lines != 0) c.fail("printed " + std::to_string(r.lines) + " figures");
  if (r.message.empty()) c.fail("no message on stderr");
  if (c.ok) c.why = r.message;
  std::printf("%-4s %s%s%s\n", c.ok ? "ok" : "FAIL", name.c_str(), ": ", c.why.c_str());
  (c.ok ? g_passed : g_failed)++;
}

std::string common(double until)
{
  char text[200];
  std::snprintf(text, sizeof text, "--fref 300e6 --vdd 0.7 --release %.17g --until %.17g", kRel, until);
  return text;
}

// ==========================================================================================
// Settling runs
// ==========================================================================================
// The first div edge comes 30 degrees after reference edge 9, and the ring phase in cycles is
// scale times the programmed phase from that edge. The div edges end 5 degrees early.
struct Settle {
  int    cycles = 140;
  double scale  = 1;
  double d0     = 9.5 * kTref + kTref / 12;
  double tend   = 0;
  Clock  ref, div;

  Settle(int n, double s) : cycles(n), scale(s)
  {
    tend = (cycles + 0.75) * kTref;
    ref  = reference(cycles);
    std::vector<double> d;
    for (int k = 0; 9.5 * kTref + k * kTref < tend - 0.2 * kTref; ++k)
      d.push_back(9.5 * kTref + k * kTref + (k < cycles - 30 ? kTref / 12 : -kTref / 72));
    div = clock_at(d, 20e-12, kTref / 2);
  }
  double phase(double t) const { return t < d0 ? 0 : scale * programmed((t - d0) / kTref); }

  std::string file(const std::string &name, double tcut = 0) const
  {
    Vec         r{&ref, {}}, dv{&div, {}};
    Vec         ph{nullptr, [this](double t) { return phase(t); }};
    std::vector<double> grid;
    for (int k = 0; k <= cycles + 1; ++k) grid.push_back(d0 + k * kTref);
    return write_file(name, {r, dv, ph}, tcut > 0 ? tcut : tend, grid);
  }
};

void settle_cases()
{
  const double tend = (140 + 0.75) * kTref;
  const std::string opts = "settle " + common(tend) + " --phase-scale 1 --window 96";

  // The window spans reference edges 44 to 140, 35 - 1/12 to 131 - 1/12 div cycles after the
  // first div edge. Div cycle k runs at 16 + (11184811 - 291 k) / 2^24, so the window's mean is
  // that at k = 83 - 1/12 - 1/2: 16.6666669 - 291 * 82.4167 / 2^24 = 16.6652372.
  {
    Case   c{"settled on the programmed ratio"};
    Settle s(140, 1);
    Run    r = run(opts + " '" + s.file("settled") + "'");
    c.near(r, "ferr_signed_ppm", 0, 0.2);
    c.near(r, "ferr_ppm", 0, 0.2);
    c.near(r, "nprog", 16.6652372, 2e-6);
    c.near(r, "fvco_ghz", 4.9995712, 1e-6);
    c.near(r, "window_cycles", 96, 0);
    c.near(r, "phase0_deg", 30, 1e-6);
    c.near(r, "phase_end_deg", -5, 1e-6);
    c.done();
  }
  {
    Case   c{"ring 50 ppm fast"};
    Settle s(140, 1 + 50e-6);
    Run    r = run(opts + " '" + s.file("fast50") + "'");
    c.near(r, "ferr_signed_ppm", 50, 0.2);
    c.done();
  }
  {
    Case   c{"ring 120 ppm slow, signed figure negative"};
    Settle s(140, 1 - 120e-6);
    Run    r = run(opts + " '" + s.file("slow120") + "'");
    c.near(r, "ferr_signed_ppm", -120, 0.2);
    c.near(r, "ferr_ppm", 120, 0.2);
    c.done();
  }
  {
    // a ring held at 16 + 2/3 reads the triangle's ramp, (16.6666667 - 16.6652372) / 16.6652372
    // = 85.78 ppm fast
    Case   c{"ring on 16 + 2/3 while the triangle falls"};
    Settle s(140, 1);
    Vec    r0{&s.ref, {}}, d0{&s.div, {}};
    Vec    ph{nullptr, [&](double t) { return t < s.d0 ? 0 : 50.0 / 3 * (t - s.d0) / kTref; }};
    Run    r = run(opts + " '" + write_file("flat", {r0, d0, ph}, s.tend, uniform_grid(s.tend, 50e-12)) + "'");
    c.near(r, "ferr_signed_ppm", 85.78, 0.1);
    c.done();
  }
  {
    // held at the bottom, 16 + 9788011 / 2^24 = 16.5834109; the window of 48 edges ends before
    // edge 101, where the ring would leave that ratio
    Case   c{"ratio held at the bottom, window ending inside the run"};
    Settle s(140, 1);
    const double nb = 16 + 9788011 / 16777216.0;
    Vec    r0{&s.ref, {}}, d0{&s.div, {}};
    Vec    ph{nullptr, [&](double t) {
      const double x = (t - s.d0) / kTref;
      return t < s.d0 ? 0 : nb * x + (x > 91 ? 0.5 * (x - 91) : 0);
    }};
    const std::string file = write_file("held", {r0, d0, ph}, s.tend, uniform_grid(s.tend, 50e-12));
    char end[80];
    std::snprintf(end, sizeof end, " --window 48 --hold --window-end %.17g", 100.75 * kTref);
    Run r = run("settle " + common(tend) + " --phase-scale 1" + end + " '" + file + "'");
    c.near(r, "ferr_signed_ppm", 0, 0.2);
    c.near(r, "nprog", nb, 1e-7);
    c.near(r, "window_cycles", 48, 0);
    c.done();

    // the same ring read against the falling triangle instead, 36 to 84 div cycles in
    Case d{"held ratio read without --hold is far off"};
    std::snprintf(end, sizeof end, " --window 48 --window-end %.17g", 100.75 * kTref);
    Run  q = run("settle " + common(tend) + " --phase-scale 1" + end + " '" + file + "'");
    if (q.status != 0 || !(std::fabs(q.fig["ferr_signed_ppm"]) > 4000))
      d.fail("ferr_signed_ppm = " + std::to_string(q.fig["ferr_signed_ppm"]));
    d.done();
  }
  {
    // every 17 divided by 16: ratio 16 against 16.6652372, -39917.7 ppm
    Case   c{"divider dividing by 16 instead of 17 fails the limit"};
    Settle s(140, 1);
    Vec    r0{&s.ref, {}}, d0{&s.div, {}};
    Vec    ph{nullptr, [&](double t) { return t < s.d0 ? 0 : 16.0 * (t - s.d0) / kTref; }};
    Run    r = run(opts + " '" + write_file("by16", {r0, d0, ph}, s.tend, uniform_grid(s.tend, 50e-12)) + "'");
    c.near(r, "ferr_signed_ppm", -39917.7, 1);
    c.near(r, "ferr_ppm", 39917.7, 1);
    c.done();
  }
  {
    // every 17 divided by 18: ratio 16 + 2 * 0.6652372 = 17.3304744, +39917.7 ppm
    Case   c{"divider dividing by 18 instead of 17 fails the limit"};
    Settle s(140, 1);
    Vec    r0{&s.ref, {}}, d0{&s.div, {}};
    Vec    ph{nullptr, [&](double t) {
      if (t < s.d0) return 0.0;
      const double x = (t - s.d0) / kTref;
      return 2 * programmed(x) - 16 * x;
    }};
    std::vector<double> grid;
    for (int k = 0; k <= 142; ++k) grid.push_back(s.d0 + k * kTref);
    Run r = run(opts + " '" + write_file("by18", {r0, d0, ph}, s.tend, grid) + "'");
    c.near(r, "ferr_signed_ppm", 39917.7, 1);
    c.done();
  }
  {
    // The ring's own clock, 40 % duty, 30 ppm fast: its edges fall where the phase is whole.
    Case   c{"ring clock of unequal duty, 30 ppm fast"};
    Settle s(140, 1 + 30e-6);
    std::vector<double> edges;
    double              lo = s.d0, hi;
    for (int n = 1; s.phase(lo) < s.scale * programmed(131.1); ++n) {
      hi = lo + 1e-9;
      while (s.phase(hi) < n) hi += 1e-9;
      double a = lo, b = hi;
      for (int i = 0; i < 60; ++i) {
        const double m = (a + b) / 2;
        (s.phase(m) < n ? a : b) = m;
      }
      edges.push_back((a + b) / 2);
      lo = edges.back();
    }
    Clock ring = clock_at(edges, 12e-12, 0.4 / 5e9);
    Vec   r0{&s.ref, {}}, d0{&s.div, {}}, rg{&ring, {}};
    Run   r = run("settle " + common(tend) + " --window 96 '" + write_file("ringclock", {r0, d0, rg}, s.tend, {}) + "'");
    c.near(r, "ferr_signed_ppm", 30, 0.5);
    c.done();
  }

  Settle good(140, 1);
  const std::string path = good.file("good");
  check_rejected("run that ended early", opts + " '" + good.file("short", tend - 3 * kTref) + "'");
  check_rejected("window before the release", "settle " + common(tend) + " --phase-scale 1 --window 138 '" + path + "'");
  check_rejected("missing --until", "settle --fref 300e6 --vdd 0.7 --release 3e-8 '" + path + "'");
  check_rejected("reference off --fref", "settle --fref 290e6 --vdd 0.7 --release 3.1e-8 --until 4.69e-7 --phase-scale 1 '" + path + "'");
  check_rejected("missing file", opts + " '" + g_dir + "/missing.txt'");
  check_rejected("settling file read as in-lock", "inlock " + common(tend) + " --c1 1e-10 --c2 1e-11 '" + path + "'");
  {
    std::ifstream            in(path);
    std::vector<std::string> lines;
    for (std::string l; std::getline(in, l);) lines.push_back(l);
    const size_t mid = lines.size() / 2;
    auto write = [&](const std::string &name, const std::vector<std::string> &l) {
      std::ofstream out(g_dir + "/" + name + ".txt");
      for (const auto &x : l) out << x << "\n";
      return g_dir + "/" + name + ".txt";
    };
    auto garbled = lines;
    garbled[mid] += "x";
    check_rejected("garbled value", opts + " '" + write("garbled", garbled) + "'");
    auto cols = lines;
    cols[mid] = cols[mid].substr(0, cols[mid].rfind(' '));
    check_rejected("line with five columns", opts + " '" + write("cols5", cols) + "'");
    auto back = lines;
    back.insert(back.begin() + mid - 3, lines[mid]);
    check_rejected("time going backwards", opts + " '" + write("backwards", back) + "'");
    check_rejected("empty file", opts + " '" + write("empty", {}) + "'");
  }
}

// ==========================================================================================
// In-lock runs
// ==========================================================================================
// A 5 GHz ring clock, div edges 60 ps after every 16 + mc ring edges, mc set 40 ps after each
// div edge for the cycle it starts, and the filter charge stepping after each comparison.
struct Inlock {
  double              tend = (20 + 0.75) * kTref;
  Clock               ref, clk, div, mc;
  std::vector<int>    moduli;   // counted by the divider
  std::vector<int>    mcs;      // the modulator's mc for the same cycle
  std::vector<double> dedges;
  std::vector<double> charge_t, charge_q;  // steps of C1 * v(c1) + C2 * v(vctrl)
  std::function<double(double)> power = [](double) { return 5e-3; };

  Inlock(std::vector<int> m, std::vector<int> mcv) : moduli(m), mcs(mcv)
  {
    ref = reference(21);
    const double tclk = 0.2e-9;
    std::vector<double> edges;
    for (double t = 1e-9; t < tend; t += tclk) edges.push_back(t);
    clk = clock_at(edges, 12e-12, 0.45 * tclk);
    // first div edge 60 ps after the first ring edge past the release
    size_t i = std::upper_bound(edges.begin(), edges.end(), kRel) - edges.begin();
    for (size_t j = 0; j < moduli.size() && i < edges.size(); ++j) {
      dedges.push_back(edges[i] + 60e-12);
      i += moduli[j];
    }
    div = clock_at(dedges, 20e-12, 1.2e-9);
    for (size_t j = 0; j < dedges.size(); ++j) {
      const int    now  = j < mcs.size() ? mcs[j] : 0;
      const int    prev = j == 0 ? 0 : mcs[j - 1];
      const double t    = dedges[j] + 40e-12;
      if (now != prev) {
        mc.t.insert(mc.t.end(), {t, t + 10e-12});
        mc.v.insert(mc.v.end(), {prev * kVdd, now * kVdd});
      }
    }
    if (mc.t.empty()) {
      mc.t = {0};
      mc.v = {0};
    }
  }
  std::string file(const std::string &name, double tcut = 0) const
  {
    // the charge lives on C1 = 100 pF alone, vctrl stays flat
    auto q = [this](double t) {
      double sum = 0;
      for (size_t k = 0; k < charge_t.size(); ++k)
        if (t >= charge_t[k]) sum += charge_q[k];
      return 0.35 + sum / 100e-12;
    };
    Vec r{&ref, {}}, d{&div, {}}, c{&clk, {}}, m{&mc, {}};
    Vec vc{nullptr, [](double) { return 0.35; }}, c1{nullptr, q}, p{nullptr, power};
    std::vector<double> grid = charge_t;
    for (double t : charge_t) grid.push_back(t + 1e-12);
    for (double t = 0; t < tend; t += 0.1e-9) grid.push_back(t);
    return write_file(name, {r, d, c, m, vc, c1, p}, tcut > 0 ? tcut : tend, grid);
  }
};

std::vector<int> pattern(int n)  // 0 1 1 0 1 1 ...
{
  std::vector<int> m;
  for (int k = 0; k < n; ++k) m.push_back(k % 3 != 0);
  return m;
}

std::vector<int> plus16(const std::vector<int> &m)
{
  std::vector<int> out;
  for (int x : m) out.push_back(16 + x);
  return out;
}

void inlock_cases()
{
  const double      tend = (20 + 0.75) * kTref;
  const std::string opts = "inlock " + common(tend) + " --c1 100e-12 --c2 1e-12";

  // 12 div edges fit before the end, so 11 whole div cycles are counted.
  {
    Case   c{"moduli as the modulator sets them"};
    Inlock s(plus16(pattern(20)), pattern(20));
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    Run r = run(opts + " '" + s.file("counts") + "'");
    c.near(r, "count_errors", 0, 0);
    c.near(r, "div_cycles", 11, 0);
    c.near(r, "fring_ghz", 5, 1e-6);
    c.done();
  }
  {
    // cycle 3 has mc = 0 and divides by 17
    Case             c{"one cycle by 17 where mc is 0"};
    std::vector<int> m = plus16(pattern(20));
    m[3]               = 17;
    Inlock s(m, pattern(20));
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    Run r = run(opts + " '" + s.file("one17") + "'");
    c.near(r, "count_errors", 1, 0);
    c.done();
  }
  {
    // Of cycles 0 to 10, seven have mc = 1 (all but 0, 3, 6, 9), and each divides by 16.
    Case   c{"divider dividing by 16 instead of 17"};
    Inlock s(std::vector<int>(20, 16), pattern(20));
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    Run r = run(opts + " '" + s.file("by16i") + "'");
    c.near(r, "count_errors", 7, 0);
    c.done();
  }
  {
    // The longer cycles leave room for ten whole cycles (16 * 4 + 18 * 6 = 172 of the 187 ring
    // edges after the first div edge), and six of cycles 0 to 9 have mc = 1.
    Case   c{"divider dividing by 18 instead of 17"};
    std::vector<int> m;
    for (int x : pattern(20)) m.push_back(x ? 18 : 16);
    Inlock s(m, pattern(20));
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    Run r = run(opts + " '" + s.file("by18i") + "'");
    c.near(r, "count_errors", 6, 0);
    c.near(r, "div_cycles", 10, 0);
    c.done();
  }

  // Div edges at set phase errors from reference edges 9 to 20; the charge of each comparison
  // steps with the sign of its phase error, or against it. Ten of the twelve exceed 3 degrees.
  const std::vector<double> degrees = {20, -12, 8, -6, 1, -15, 9, -4, 25, -7, 11, -2};
  auto signed_case = [&](const std::string &name, const std::vector<int> &against, int want) {
    Case   c{name};
    Inlock s(plus16(pattern(20)), pattern(20));
    std::vector<double> d;
    for (size_t j = 0; j < degrees.size(); ++j) {
      const double r  = (9 + j + 0.5) * kTref;
      const double dv = r + degrees[j] / 360 * kTref;
      d.push_back(dv);
      const bool flip = std::find(against.begin(), against.end(), static_cast<int>(j)) != against.end();
      s.charge_t.push_back(std::max(r, dv) + 0.1e-9);
      s.charge_q.push_back((degrees[j] > 0) != flip ? 2e-15 : -2e-15);
    }
    s.div = clock_at(d, 20e-12, 1.2e-9);
    Run r = run(opts + " '" + s.file("sign") + "'");
    c.near(r, "sign_errors", want, 0);
    c.near(r, "signed_comparisons", 10, 0);
    c.near(r, "phase0_deg", 20, 1e-6);
    c.done();
  };
  signed_case("corrections with the phase's sign", {}, 0);
  // comparison 1 is late, 3 early, and 4 (1 degree) and 11 (-2 degrees) are too small to judge
  signed_case("corrections against the phase's sign, both ways", {1, 2, 4, 11}, 2);

  // the first five comparisons one by one, with 1 and 2 against the phase's sign
  {
    Case   c{"first comparisons shown with charge and sign"};
    Inlock s(plus16(pattern(20)), pattern(20));
    std::vector<double> d;
    for (size_t j = 0; j < degrees.size(); ++j) {
      const double r  = (9 + j + 0.5) * kTref;
      const double dv = r + degrees[j] / 360 * kTref;
      d.push_back(dv);
      const bool flip = j == 1 || j == 2;
      s.charge_t.push_back(std::max(r, dv) + 0.1e-9);
      const double q  = (j + 1.0) * 1e-15;
      s.charge_q.push_back((degrees[j] > 0) != flip ? q : -q);
    }
    s.div = clock_at(d, 20e-12, 1.2e-9);
    const std::string file = s.file("show");
    Run r = run(opts + " --show 5 '" + file + "'");
    c.near(r, "comparison1_deg", 20, 1e-6);
    c.near(r, "comparison1_fc", 1, 1e-6);
    c.near(r, "comparison1_sign", 1, 0);
    c.near(r, "comparison2_deg", -12, 1e-6);
    c.near(r, "comparison2_fc", 2, 1e-6);
    c.near(r, "comparison2_sign", -1, 0);
    c.near(r, "comparison3_fc", -3, 1e-6);
    c.near(r, "comparison3_sign", -1, 0);
    c.near(r, "comparison4_deg", -6, 1e-6);
    c.near(r, "comparison4_fc", -4, 1e-6);
    c.near(r, "comparison4_sign", 1, 0);
    c.near(r, "comparison5_deg", 1, 1e-6);
    c.near(r, "comparison5_sign", 0, 0);
    c.near(r, "sign_errors", 2, 0);
    c.done();
    check_rejected("more comparisons shown than the run holds", opts + " --show 13 '" + file + "'");
    check_rejected("a garbled --show", opts + " --show 2.5 '" + file + "'");
  }

  {
    // div edges exactly on the reference edges: no comparison to judge a sign by
    Inlock s(plus16(pattern(20)), pattern(20));
    std::vector<double> d;
    for (int k = 9; k <= 20; ++k) d.push_back((k + 0.5) * kTref + 1e-12);
    s.div = clock_at(d, 20e-12, 1.2e-9);
    check_rejected("no phase error to check a sign by", opts + " '" + s.file("zero") + "'");
  }

  // power over whole div cycles, here from div edge 0 to div edge 11
  {
    Case   c{"power ramp over whole div cycles"};
    Inlock s(plus16(pattern(20)), pattern(20));
    s.power    = [](double t) { return 4e-3 + 1e5 * t; };
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    const double mid = (s.dedges[0] + s.dedges.back()) / 2;
    Run          r   = run(opts + " '" + s.file("pramp") + "'");
    c.near(r, "power_mw", (4e-3 + 1e5 * mid) * 1e3, 1e-6);
    c.done();
  }
  {
    Case   c{"power constant 12.345 mW"};
    Inlock s(plus16(pattern(20)), pattern(20));
    s.power    = [](double) { return 12.345e-3; };
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    Run r = run(opts + " '" + s.file("pconst") + "'");
    c.near(r, "power_mw", 12.345, 1e-6);
    c.done();
  }
  {
    Inlock s(plus16(pattern(20)), pattern(20));
    s.power    = [](double) { return -12.345e-3; };
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    check_rejected("supply power with the wrong sign", opts + " '" + s.file("pneg") + "'");
  }
  {
    Inlock s(plus16(pattern(20)), pattern(20));
    s.charge_t = {s.dedges[0] + 0.5e-9};
    s.charge_q = {1e-15};
    check_rejected("in-lock run that ended early", opts + " '" + s.file("ishort", tend - 2 * kTref) + "'");
    check_rejected("fewer than ten div cycles",
                   "inlock " + common(11 * kTref) + " --c1 100e-12 --c2 1e-12 '" + s.file("ifew", 11 * kTref) + "'");
    check_rejected("inlock without --c1", "inlock " + common(tend) + " '" + s.file("ic1") + "'");
  }
}

// ==========================================================================================
// Step responses
// ==========================================================================================
// A second-order step, 1 - exp(-a x) (cos w x + a / w sin w x), x in reference cycles, peaks at
// x = pi / w = 60 with 1 + exp(-1.2) = 1.30119. The output phase falls by that times 30
// degrees from the phase step on edge 200, and the phase error rises from 3 degrees by that
// times 30 from the ratio step on edge 330. Scale and delay act on the responses alone.
struct Steps {
  double nb    = 16 + 9788011 / 16777216.0;
  double scale = 1, delay = 0;
  double tphase = 200.5 * kTref, tratio = 330.5 * kTref, tend = 420.75 * kTref;

  static double g(double x)
  {
    const double a = 0.02, w = 3.14159265358979323846 / 60;
    return x <= 0 ? 0 : 1 - std::exp(-a * x) * (std::cos(w * x) + a / w * std::sin(w * x));
  }
  double phase(double t) const
  {
    return nb * kFref * t - scale * nb / 12 * g((t - tphase) / kTref - delay);
  }
  double error_deg(double t) const { return 3 + scale * 30 * g((t - tratio) / kTref - delay); }

  std::string edges(const std::string &name, double end, bool with_end = true) const
  {
    const std::string path = g_dir + "/" + name + ".txt";
    std::FILE        *f    = std::fopen(path.c_str(), "w");
    std::fprintf(f, "# test edges\n");
    for (int k = 0; (k + 0.5) * kTref <= end; ++k) {
      const double t = (k + 0.5) * kTref, d = t + error_deg(t) / 360 * kTref;
      if (d < t) std::fprintf(f, "div %.17g\n", d);
      std::fprintf(f, "ref %.17g %.17g\n", t, phase(t));
      if (d >= t) std::fprintf(f, "div %.17g\n", d);
    }
    if (with_end) std::fprintf(f, "end %.17g\n", end);
    std::fclose(f);
    return path;
  }

  // the same edges as a wrdata file of v(ref) v(div) and the phase in thousands of cycles
  std::string trace(const std::string &name) const
  {
    std::vector<double> r, d;
    for (int k = 0; (k + 0.5) * kTref < tend - kTref / 2; ++k) {
      const double t = (k + 0.5) * kTref;
      r.push_back(t);
      d.push_back(t + error_deg(t) / 360 * kTref);
    }
    static Clock ref, div;
    ref = clock_at(r, 25e-12, 0.3 * kTref);
    div = clock_at(d, 20e-12, 0.1 * kTref);
    Vec rv{&ref, {}}, dv{&div, {}};
    Vec ph{nullptr, [this](double t) { return phase(t) / 1000; }};
    return write_file(name, {rv, dv, ph}, tend, {});
  }
};

std::string step_options(const Steps &s, double until)
{
  char text[400];
  std::snprintf(text, sizeof text,
                "steps --vdd 0.7 --fref 300e6 --phase-scale 1000 --ratio %.17g --phase-step %.17g "
                "--phase-until %.17g --ratio-step %.17g --ratio-until %.17g",
                s.nb, s.tphase, s.tratio - kTref / 2, s.tratio, until);
  return text;
}

void step_cases()
{
  Steps             ref;
  const std::string opts  = step_options(ref, ref.tend);
  const std::string plain = ref.edges("steps", ref.tend);

  // The averaged parabola's vertex lies within a cycle of the analytic peak, 200 ns.
  {
    Case c{"identical step responses"};
    Run  r = run(opts + " '" + plain + "' '" + plain + "'");
    c.near(r, "phase_peak_deg", -39.0357, 0.3);
    c.near(r, "phase_peak_ns", 200, 3.4);
    c.near(r, "ratio_peak_deg", 39.0357, 0.3);
    c.near(r, "ratio_peak_ns", 200, 3.4);
    c.near(r, "phase_step_pct", 0, 1e-9);
    c.near(r, "ratio_step_pct", 0, 1e-9);
    c.done();
  }
  {
    Case c{"waveform and edge list of the same run"};
    Run  r = run(opts + " '" + ref.trace("steps_wave") + "' '" + plain + "'");
    c.near(r, "phase_step_pct", 0, 1e-3);
    c.near(r, "ratio_step_pct", 0, 1e-3);
    c.done();
  }

  Steps big = ref;
  big.scale = 1.2;
  const std::string scaled = big.edges("steps_big", ref.tend);
  {
    Case c{"model response 1.2 times the transistors'"};
    Run  r = run(opts + " '" + plain + "' '" + scaled + "'");
    c.near(r, "phase_step_pct", 20, 1e-4);
    c.near(r, "ratio_step_pct", 20, 1e-4);
    c.near(r, "model_phase_peak_ns", r.fig["phase_peak_ns"], 1e-6);
    c.done();
  }
  {
    Case c{"transistor response 1.2 times the model's"};
    Run  r = run(opts + " '" + scaled + "' '" + plain + "'");
    c.near(r, "phase_step_pct", 100 * (1 - 1 / 1.2), 1e-4);
    c.near(r, "ratio_step_pct", 100 * (1 - 1 / 1.2), 1e-4);
    c.done();
  }
  {
    Steps late = ref;
    late.delay = 6;
    Case c{"model response 6 cycles late"};
    Run  r = run(opts + " '" + plain + "' '" + late.edges("steps_late", ref.tend) + "'");
    c.near(r, "model_phase_peak_ns", r.fig["phase_peak_ns"] + 20, 1e-6);
    c.near(r, "model_ratio_peak_ns", r.fig["ratio_peak_ns"] + 20, 1e-6);
    c.near(r, "phase_step_pct", 2000 / r.fig["phase_peak_ns"], 1e-6);
    c.near(r, "ratio_step_pct", 10, 0.2);
    c.done();
  }
  {
    Steps flip = ref;
    flip.scale = -1;
    Case c{"model response of the wrong sign"};
    Run  r = run(opts + " '" + plain + "' '" + flip.edges("steps_flip", ref.tend) + "'");
    c.near(r, "phase_step_pct", 200, 1e-4);
    c.done();
  }

  check_rejected("model trace with no end line",
                 opts + " '" + plain + "' '" + ref.edges("steps_cut", ref.tend - 20 * kTref, false) + "'");
  check_rejected("model trace that ends before the window",
                 opts + " '" + plain + "' '" + ref.edges("steps_short", ref.tend - 20 * kTref) + "'");
  check_rejected("missing model trace", opts + " '" + plain + "' '" + g_dir + "/none.txt'");
  check_rejected("window that ends before the peak has passed",
                 step_options(ref, ref.tratio + 70 * kTref) + " '" + plain + "' '" + plain + "'");
  {
    const std::string bad = g_dir + "/steps_garbled.txt";
    std::ifstream     in(plain);
    std::ofstream     out(bad);
    std::string       line;
    int               n = 0;
    while (std::getline(in, line)) out << (++n == 400 ? "ref 1.2e-6 x" : line) << "\n";
    out.close();
    check_rejected("garbled model trace", opts + " '" + plain + "' '" + bad + "'");
  }
}

}  // namespace

int main(int argc, char **argv)
{
  if (argc != 2) {
    std::fprintf(stderr, "usage: loopmeas_test PATH_TO_LOOPMEAS\n");
    return 2;
  }
  g_prog = argv[1];
  const char *tmp  = std::getenv("TMPDIR");
  std::string tmpl = std::string(tmp && *tmp ? tmp : "/tmp") + "/loopmeas_test.XXXXXX";
  std::vector<char> buf(tmpl.begin(), tmpl.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) {
    std::perror("mkdtemp");
    return 2;
  }
  g_dir = buf.data();

  settle_cases();
  inlock_cases();
  step_cases();

  const std::string clean = "rm -rf '" + g_dir + "'";
  if (std::system(clean.c_str()) != 0) std::fprintf(stderr, "could not remove %s\n", g_dir.c_str());
  std::printf("%d passed, %d failed\n", g_passed, g_failed);
  return g_failed == 0 ? 0 : 1;
}
