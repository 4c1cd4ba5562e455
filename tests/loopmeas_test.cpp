// ------------------------------------------------------------------------------------------
// loopmeas_test.cpp : synthetic waveforms with known answers for loopmeas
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

const double kVdd   = 0.7;
const double kFref  = 300e6;
const double kTref  = 1 / kFref;
const double kNfrac = 50.0 / 3.0;
const int    kWin   = 12;

std::string g_prog;
std::string g_dir;
int         g_passed = 0;
int         g_failed = 0;

// ==========================================================================================
// Piecewise-linear clocks
// ==========================================================================================
// A clock is a list of corners. Every corner of every clock is a sample of the file, so the
// linear interpolation in loopmeas is exact and the crossings are known in closed form.
struct Clock {
  std::vector<double> t, v;
  std::vector<double> cross;  // rising crossings of vdd/2

  void pulse(double start, double edge, double high)
  {
    t.insert(t.end(), {start, start + edge, start + high, start + high + edge});
    v.insert(v.end(), {0, kVdd, kVdd, 0});
    cross.push_back(start + edge / 2);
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

struct Wave {
  double                        tend = 0;
  Clock                         ref, div, vco;
  std::vector<double>           extra;  // more sample times
  std::function<double(double)> p;      // supply power in watts
  std::function<double(double)> vsup;   // supply voltage, --supply vi
  std::function<double(double)> isup;   // supply current, --supply vi
};

// moduli of a first-order accumulator at 2/3, starting from zero
std::vector<int> frac_moduli(int count)
{
  std::vector<int> m;
  long acc = 0;
  for (int k = 0; k < count; ++k) {
    acc += 2;
    m.push_back(acc >= 3 ? 17 : 16);
    acc %= 3;
  }
  return m;
}

// Ref has the given first crossing, vco runs at fvco and div counts vco edges by the moduli.
// The file ends tail reference periods after the last ref crossing, and a pulse cut by the
// end keeps its crossing only when that lies inside the file.
Wave make_wave(double fvco, double ref_first, int nref, const std::vector<int> &moduli,
               double tail = 0.6)
{
  Wave w;
  const double tr_ref = 20e-12;
  w.tend = ref_first + (nref - 1 + tail) * kTref;
  for (int k = 0; k < nref; ++k) w.ref.pulse(ref_first - tr_ref / 2 + k * kTref, tr_ref, kTref / 2);

  const double tv = 1 / fvco;
  for (double s = 0.1e-9; s + 0.05 * tv < w.tend; s += tv) w.vco.pulse(s, 0.1 * tv, 0.5 * tv);

  // div rises 30 ps after a vco crossing and stays high for eight vco periods
  size_t idx = 0;
  for (size_t k = 0; idx < w.vco.cross.size(); ++k) {
    const double s = w.vco.cross[idx] + 30e-12;
    if (s + 10e-12 >= w.tend) break;
    w.div.pulse(s, 20e-12, 8 * tv);
    idx += moduli[k % moduli.size()];
  }
  w.p = [](double) { return 10e-3; };
  return w;
}

// ==========================================================================================
// Expected figures, from the exact crossings
// ==========================================================================================
struct Expect {
  double ws, we, fref, fvco, nmean, ferr, power;
  int    cycles;
};

Expect expect(const Wave &w, double fvco)
{
  Expect e{};
  const auto &r = w.ref.cross;
  const auto &d = w.div.cross;
  e.cycles = static_cast<int>(r.size()) - 1;
  size_t last = r.size() - 1, j = 0;
  for (;; --last) {
    e.ws = r[last - kWin];
    j    = 0;
    for (size_t k = 1; k < d.size(); ++k)
      if (std::fabs(d[k] - e.ws) < std::fabs(d[j] - e.ws)) j = k;
    if (j + kWin < d.size()) break;
    if (last == static_cast<size_t>(kWin)) {
      std::fprintf(stderr, "test construction: no window fits\n");
      std::exit(2);
    }
  }
  e.we   = r[last];
  e.fref = kWin / (e.we - e.ws);
  e.fvco = fvco;
  int count = 0;
  for (double c : w.vco.cross) count += (c >= d[j] && c < d[j + kWin]) ? 1 : 0;
  e.nmean = count / double(kWin);
  e.ferr  = (e.fvco / (e.nmean * e.fref) - 1) * 1e6;

  // power by a fine midpoint sum of the exact function
  const int    steps = 200000;
  const double h     = (e.we - e.ws) / steps;
  double       sum   = 0;
  for (int k = 0; k < steps; ++k) {
    const double x = e.ws + (k + 0.5) * h;
    sum += w.vsup ? w.vsup(x) * w.isup(x) : w.p(x);
  }
  e.power = std::fabs(sum / steps) * 1e3;
  return e;
}

// ==========================================================================================
// Files and runs
// ==========================================================================================
enum class Layout { paired, single, header };

std::vector<double> sample_times(const Wave &w)
{
  std::vector<double> t = {0.0, w.tend};
  for (const Clock *c : {&w.ref, &w.div, &w.vco})
    for (double x : c->t)
      if (x >= 0 && x <= w.tend) t.push_back(x);
  for (double x : w.extra) t.push_back(x);
  std::sort(t.begin(), t.end());
  t.erase(std::unique(t.begin(), t.end()), t.end());
  return t;
}

std::string write_wave(const std::string &name, const Wave &w, Layout layout = Layout::paired)
{
  const std::string path = g_dir + "/" + name + ".txt";
  std::FILE        *f    = std::fopen(path.c_str(), "w");
  const bool        vi   = static_cast<bool>(w.vsup);
  if (layout == Layout::header)
    std::fprintf(f, " time v(ref) time v(div) time v(vco) time %s\n", vi ? "v(vdd) time i(vsup)" : "p");
  for (double t : sample_times(w)) {
    std::vector<double> v = {w.ref.at(t), w.div.at(t), w.vco.at(t)};
    if (vi) {
      v.push_back(w.vsup(t));
      v.push_back(w.isup(t));
    } else {
      v.push_back(w.p(t));
    }
    if (layout == Layout::single) std::fprintf(f, " %.17g", t);
    for (double x : v) {
      if (layout != Layout::single) std::fprintf(f, " %.17g", t);
      std::fprintf(f, " %.17g", x);
    }
    std::fprintf(f, "\n");
  }
  std::fclose(f);
  return path;
}

struct Run {
  int                           status = -1;
  std::map<std::string, double> fig;
  int                           lines = 0;  // lines of the form name = number
  std::string                   message;    // first line on stderr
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

// ==========================================================================================
// Checks
// ==========================================================================================
struct Case {
  std::string name;
  bool        ok = true;
  std::string why = "";

  void near(const Run &r, const char *fig, double want, double tol)
  {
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

// every figure against the exact answer
void check_figures(Case &c, const Run &r, const Expect &e)
{
  if (r.status != 0) c.fail("exit status " + std::to_string(r.status) + ": " + r.message);
  c.near(r, "ferr_signed_ppm", e.ferr, 1e-3);
  c.near(r, "ferr_ppm", std::fabs(e.ferr), 1e-3);
  c.near(r, "nmean", e.nmean, 1e-7);
  c.near(r, "fvco_ghz", e.fvco * 1e-9, 1e-6 * e.fvco * 1e-9);
  c.near(r, "power_mw", e.power, 1e-3 * e.power);
  c.near(r, "cycles", e.cycles, 0);
}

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

// ==========================================================================================
// Cases
// ==========================================================================================
void frequency_cases()
{
  const auto moduli = frac_moduli(3);
  const double fnom = kNfrac * kFref;

  {
    Case   c{"vco 50 ppm fast"};
    double f = fnom * (1 + 50e-6);
    Wave   w = make_wave(f, 1.3e-9, 20, moduli);
    Expect e = expect(w, f);
    Run    r = run("'" + write_wave("fast50", w) + "'");
    check_figures(c, r, e);
    c.near(r, "ferr_signed_ppm", 50, 1);
    c.near(r, "nmean", kNfrac, 1e-6);
    c.near(r, "fvco_ghz", 5.00025, 1e-6);
    c.done();
  }
  {
    Case   c{"vco 50 ppm slow, signed value negative"};
    double f = fnom * (1 - 50e-6);
    Wave   w = make_wave(f, 1.3e-9, 20, moduli);
    Expect e = expect(w, f);
    Run    r = run("'" + write_wave("slow50", w) + "'");
    check_figures(c, r, e);
    c.near(r, "ferr_signed_ppm", -50, 1);
    c.near(r, "ferr_ppm", 50, 1);
    c.done();
  }
  {
    Case   c{"vco at twice the rate, +1e6 ppm"};
    double f = 2 * fnom;
    Wave   w = make_wave(f, 1.3e-9, 20, moduli);
    Expect e = expect(w, f);
    Run    r = run("'" + write_wave("double", w) + "'");
    check_figures(c, r, e);
    c.near(r, "ferr_signed_ppm", 1e6, 1);
    c.near(r, "nmean", kNfrac, 1e-6);
    c.near(r, "fvco_ghz", 10.0, 1e-5);
    c.done();
  }
  {
    Case   c{"vco at half the rate, -5e5 ppm"};
    double f = 0.5 * fnom;
    Wave   w = make_wave(f, 1.3e-9, 40, moduli);
    Expect e = expect(w, f);
    Run    r = run("'" + write_wave("half", w) + "'");
    check_figures(c, r, e);
    c.near(r, "ferr_signed_ppm", -5e5, 1);
    c.near(r, "fvco_ghz", 2.5, 1e-5);
    c.done();
  }
  {
    Case   c{"single time column and header line"};
    double f = fnom * (1 + 20e-6);
    Wave   w = make_wave(f, 2.1e-9, 16, moduli);
    Expect e = expect(w, f);
    Run    a = run("'" + write_wave("single", w, Layout::single) + "'");
    Run    b = run("'" + write_wave("header", w, Layout::header) + "'");
    check_figures(c, a, e);
    check_figures(c, b, e);
    c.done();
  }
}

// The count of 17s over twelve div cycles changes with each start edge, so only the div edge
// nearest the window start gives the expected ratio, whether it lies before or after.
void nearest_div_cases()
{
  const double fvco = kNfrac * kFref;
  const int    nref = 20;
  for (int order = 0; order < 2; ++order) {
    Wave probe = make_wave(fvco, 3.0e-9, nref, frac_moduli(3));
    // div edges with a step from 16 to 17 six cycles after the edge j chosen below
    const double ws0 = probe.ref.cross[nref - 1 - kWin];
    std::vector<int> m(200, 16);
    Wave   w0 = make_wave(fvco, 3.0e-9, nref, m);
    size_t j  = 0;
    for (size_t k = 1; k < w0.div.cross.size(); ++k)
      if (std::fabs(w0.div.cross[k] - ws0) < std::fabs(w0.div.cross[j] - ws0)) j = k;
    for (size_t k = j + 6; k < m.size(); ++k) m[k] = 17;
    Wave         w1    = make_wave(fvco, 3.0e-9, nref, m);
    const double tdiv  = w1.div.cross[j + 1] - w1.div.cross[j];
    const double shift = w1.div.cross[j] + (order == 0 ? 0.3 : -0.3) * tdiv - ws0;
    Wave         w     = make_wave(fvco, 3.0e-9 + shift, nref, m, 0.9);
    Expect       e     = expect(w, fvco);

    Case c{order == 0 ? "nearest div edge before the window start"
                      : "nearest div edge after the window start"};
    const double d_near = w.div.cross[j];
    if ((order == 0) != (d_near < e.ws)) c.fail("construction: edge on the wrong side");
    if (std::fabs(e.ws - (ws0 + shift)) > 1e-15) c.fail("construction: window moved");
    // the neighbour on the other side would give another ratio
    const size_t other = order == 0 ? j + 1 : j - 1;
    if (other + kWin >= w.div.cross.size()) c.fail("construction: file too short");
    int          count = 0;
    for (double x : w.vco.cross)
      count += (x >= w.div.cross[other] && x < w.div.cross[other + kWin]) ? 1 : 0;
    if (std::fabs(count / double(kWin) - e.nmean) < 0.05) c.fail("construction: neighbours agree");
    Run r = run("'" + write_wave(order == 0 ? "near_before" : "near_after", w) + "'");
    check_figures(c, r, e);
    c.done();
  }
}

void power_cases()
{
  const double fvco   = kNfrac * kFref * (1 + 10e-6);
  const auto   moduli = frac_moduli(3);
  {
    Case c{"power constant 12.345 mW"};
    Wave w = make_wave(fvco, 1.3e-9, 20, moduli);
    w.p    = [](double) { return 12.345e-3; };
    Run r  = run("'" + write_wave("pconst", w) + "'");
    check_figures(c, r, expect(w, fvco));
    c.near(r, "power_mw", 12.345, 12.345e-3);
    c.done();
  }
  {
    // dense samples in the window's first quarter: a plain mean of samples reads low
    Case   c{"power ramp with uneven samples"};
    Wave   w = make_wave(fvco, 1.3e-9, 20, moduli);
    w.p      = [](double t) { return 2e-3 + 2e5 * t; };
    Expect e = expect(w, fvco);
    for (double t = e.ws; t < e.ws + (e.we - e.ws) / 4; t += 2e-12) w.extra.push_back(t);
    Run r = run("'" + write_wave("pramp", w) + "'");
    check_figures(c, r, e);
    c.near(r, "power_mw", (2e-3 + 2e5 * (e.ws + e.we) / 2) * 1e3, 1e-3 * e.power);
    c.done();
  }
  for (int sign = -1; sign <= 1; sign += 2) {
    Case c{sign < 0 ? "supply v and i, current negative" : "supply v and i, current positive"};
    Wave w = make_wave(fvco, 1.3e-9, 20, moduli);
    w.vsup = [](double t) { return 0.7 + 1e6 * t; };
    w.isup = [sign](double) { return sign * 10e-3; };
    Expect e = expect(w, fvco);
    Run    r = run("--supply vi '" + write_wave(sign < 0 ? "vi_neg" : "vi_pos", w) + "'");
    check_figures(c, r, e);
    c.near(r, "power_mw", (0.7 + 1e6 * (e.ws + e.we) / 2) * 10, 1e-3 * e.power);
    c.done();
  }
}

void write_text(const std::string &path, const std::string &text)
{
  std::ofstream(path) << text;
}

// a line with token k replaced, or dropped when the replacement is empty
std::string set_token(const std::string &line, size_t k, const std::string &token)
{
  std::istringstream       in(line);
  std::vector<std::string> tok;
  for (std::string w; in >> w;) tok.push_back(w);
  if (token.empty()) tok.erase(tok.begin() + k);
  else tok[k] = token;
  std::string out;
  for (const auto &w : tok) out += " " + w;
  return out;
}

void rejection_cases()
{
  const double fvco   = kNfrac * kFref;
  const auto   moduli = frac_moduli(3);
  Wave         good   = make_wave(fvco, 1.3e-9, 20, moduli);
  const std::string good_path = write_wave("good", good);
  std::vector<std::string> lines;
  {
    std::ifstream in(good_path);
    for (std::string l; std::getline(in, l);) lines.push_back(l);
  }
  auto with_line = [&](const std::string &name, size_t at, const std::string &line, bool replace) {
    std::vector<std::string> l = lines;
    if (replace) l[at] = line;
    else l.insert(l.begin() + at, line);
    std::string text;
    for (const auto &x : l) text += x + "\n";
    const std::string path = g_dir + "/" + name + ".txt";
    write_text(path, text);
    return path;
  };
  const size_t mid = lines.size() / 2;

  check_rejected("missing file", "'" + g_dir + "/missing.txt'");
  check_rejected("garbled value",
                 "'" + with_line("garbled", mid, set_token(lines[mid], 3, "7.0e-01x"), true) + "'");
  check_rejected("NaN value", "'" + with_line("nan", mid, set_token(lines[mid], 5, "nan"), true) + "'");
  check_rejected("line with seven columns",
                 "'" + with_line("cols7", mid, set_token(lines[mid], 7, ""), true) + "'");
  check_rejected("pair layout under --supply vi", "--supply vi '" + good_path + "'");
  {
    std::string l = lines[mid];
    check_rejected("time going backwards", "'" + with_line("backwards", mid - 3, l, false) + "'");
  }
  check_rejected("too few reference edges",
                 "'" + write_wave("few_ref", make_wave(fvco, 1.3e-9, kWin, moduli)) + "'");
  {
    Wave w = good;
    w.vco  = Clock();
    check_rejected("no vco edges", "'" + write_wave("no_vco", w) + "'");
  }
  {
    Wave w = good;
    w.div  = Clock();
    check_rejected("no div edges", "'" + write_wave("no_div", w) + "'");
  }
  {
    // div stops well before the window
    Wave w = good;
    Clock d;
    for (size_t k = 0; k < 4; ++k) {
      d.pulse(good.div.t[4 * k], 20e-12, good.div.t[4 * k + 2] - good.div.t[4 * k]);
    }
    w.div = d;
    check_rejected("div edges only before the window", "'" + write_wave("div_early", w) + "'");
  }
  write_text(g_dir + "/empty.txt", "");
  check_rejected("empty file", "'" + g_dir + "/empty.txt'");
  check_rejected("reference far from --fref", "--fref 100e6 '" + good_path + "'");
  check_rejected("bad --cycles", "--cycles 0 '" + good_path + "'");
}

}  // namespace

int main(int argc, char **argv)
{
  if (argc != 2) {
    std::fprintf(stderr, "usage: loopmeas_test PATH_TO_LOOPMEAS\n");
    return 2;
  }
  g_prog = argv[1];
  const char *tmp = std::getenv("TMPDIR");
  std::string tmpl = std::string(tmp && *tmp ? tmp : "/tmp") + "/loopmeas_test.XXXXXX";
  std::vector<char> buf(tmpl.begin(), tmpl.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) {
    std::perror("mkdtemp");
    return 2;
  }
  g_dir = buf.data();

  frequency_cases();
  nearest_div_cases();
  power_cases();
  rejection_cases();

  const std::string clean = "rm -rf '" + g_dir + "'";
  if (std::system(clean.c_str()) != 0) std::fprintf(stderr, "could not remove %s\n", g_dir.c_str());
  std::printf("%d passed, %d failed\n", g_passed, g_failed);
  return g_failed == 0 ? 0 : 1;
}
