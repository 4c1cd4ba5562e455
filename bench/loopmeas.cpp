// ------------------------------------------------------------------------------------------
// loopmeas.cpp : lock figures of the settling and in-lock loop runs
// ------------------------------------------------------------------------------------------
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *const usage_text =
    "usage: loopmeas settle|inlock [options] FILE\n"
    "\n"
    "FILE is ngspice's wrdata output, each vector a pair of columns (time, value), or with\n"
    "wr_singlescale one time column and the values. A first line starting with 'time' is\n"
    "skipped. The vectors are\n"
    "  settle  v(ref) v(div) ring      ring is the ring's clock, or with --phase-scale S its\n"
    "                                  phase since the release in units of S cycles\n"
    "  inlock  v(ref) v(div) v(clk) v(mc) v(vctrl) v(c1) p      p is the supply power in W\n"
    "\n"
    "common options\n"
    "  --release T    time of the prescaler's release; the first div edge after it is the\n"
    "                 modulator's first cycle (required)\n"
    "  --until T      stop time of the run; a file that ends before it fails (required)\n"
    "  --fref HZ      nominal reference frequency (default 300e6)\n"
    "  --vdd V        clock threshold V/2 (required)\n"
    "  --top N        triangle top in 2^-24 (default 11184811)\n"
    "  --step N       triangle step a div cycle (default 291)\n"
    "  --half N       div cycles of each triangle slope (default 4800)\n"
    "settle\n"
    "  --window N     reference cycles of the frequency window at the end (default 96)\n"
    "  --phase-scale S\n"
    "inlock\n"
    "  --c1 F --c2 F  filter capacitors, whose charge gives the pump's net correction (required)\n"
    "  --mc-sample N  ring cycles after div's edge at which the prescaler takes mc (default 6)\n"
    "  --sign-min D   least phase error in degrees whose correction sign is checked (default 3)\n"
    "  --show N       print the phase error, net pump charge and sign of the first N comparisons\n";

struct Options {
  std::string mode;
  std::string file;
  double      fref = 300e6, vdd = 0, release = NAN, until = NAN;
  double      top = 11184811, step = 291, half = 4800;
  int         window = 96;
  double      phase_scale = 0;
  double      c1 = 0, c2 = 0, mc_sample = 6, sign_min = 3;
  int         show = 0;
};

// A failure of the input or the measurement, reported on stderr with no figure printed.
struct MeasError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ==========================================================================================
// Command line
// ==========================================================================================
double parse_number(const std::string &text, const std::string &what)
{
  errno = 0;
  char  *end   = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw MeasError("bad value '" + text + "' for " + what);
  return value;
}

Options parse_options(int argc, char **argv)
{
  Options opt;
  if (argc < 2) throw MeasError("no mode");
  opt.mode = argv[1];
  if (opt.mode == "-h" || opt.mode == "--help") {
    std::fputs(usage_text, stdout);
    std::exit(0);
  }
  if (opt.mode != "settle" && opt.mode != "inlock") throw MeasError("unknown mode " + opt.mode);
  for (int i = 2; i < argc; ++i) {
    const std::string arg = argv[i];
    auto value = [&]() {
      if (i + 1 >= argc) throw MeasError(arg + " needs a value");
      return parse_number(argv[++i], arg);
    };
    if (arg == "--fref")             opt.fref        = value();
    else if (arg == "--vdd")         opt.vdd         = value();
    else if (arg == "--release")     opt.release     = value();
    else if (arg == "--until")       opt.until       = value();
    else if (arg == "--top")         opt.top         = value();
    else if (arg == "--step")        opt.step        = value();
    else if (arg == "--half")        opt.half        = value();
    else if (arg == "--phase-scale") opt.phase_scale = value();
    else if (arg == "--c1")          opt.c1          = value();
    else if (arg == "--c2")          opt.c2          = value();
    else if (arg == "--mc-sample")   opt.mc_sample   = value();
    else if (arg == "--sign-min")    opt.sign_min    = value();
    else if (arg == "--show") {
      const double n = value();
      if (n < 0 || n > 100 || n != std::floor(n)) throw MeasError("--show must be a whole number from 0 to 100");
      opt.show = static_cast<int>(n);
    } else if (arg == "--window") {
      const double n = value();
      if (n < 3 || n > 100000 || n != std::floor(n))
        throw MeasError("--window must be a whole number from 3 to 100000");
      opt.window = static_cast<int>(n);
    } else if (arg.size() > 1 && arg[0] == '-') {
      throw MeasError("unknown option " + arg);
    } else if (opt.file.empty()) {
      opt.file = arg;
    } else {
      throw MeasError("more than one input file");
    }
  }
  if (opt.file.empty()) throw MeasError("no input file");
  if (std::isnan(opt.release)) throw MeasError("--release is required");
  if (std::isnan(opt.until)) throw MeasError("--until is required");
  if (opt.vdd <= 0) throw MeasError("--vdd is required and positive");
  if (opt.fref <= 0) throw MeasError("--fref must be positive");
  if (opt.half < 1 || opt.step < 0) throw MeasError("bad triangle");
  if (opt.phase_scale < 0) throw MeasError("--phase-scale must be positive");
  if (opt.mode == "inlock" && (opt.c1 <= 0 || opt.c2 <= 0))
    throw MeasError("inlock needs --c1 and --c2");
  return opt;
}

// ==========================================================================================
// Reading the wrdata file
// ==========================================================================================
struct Trace {
  std::vector<double>              t;
  std::vector<std::vector<double>> v;  // one row a vector
};

Trace read_trace(const std::string &file, size_t vectors)
{
  std::ifstream in(file);
  if (!in) throw MeasError("cannot open " + file + ": " + std::strerror(errno));

  const size_t paired  = 2 * vectors;
  const size_t single  = 1 + vectors;
  size_t       columns = 0;
  Trace        tr;
  tr.v.resize(vectors);
  std::string  line;
  long         lineno = 0;

  while (std::getline(in, line)) {
    ++lineno;
    const std::string        where = file + ":" + std::to_string(lineno);
    std::istringstream       words(line);
    std::vector<std::string> tok;
    for (std::string w; words >> w;) tok.push_back(w);
    if (tok.empty()) continue;

    // header of wr_vecnames
    if (lineno == 1 && (tok[0] == "time" || tok[0] == "TIME")) {
      if (tok.size() != paired && tok.size() != single)
        throw MeasError(where + ": header has " + std::to_string(tok.size()) + " columns");
      columns = tok.size();
      continue;
    }
    if (columns == 0) {
      if (tok.size() != paired && tok.size() != single)
        throw MeasError(where + ": " + std::to_string(tok.size()) + " columns, expected " +
                        std::to_string(paired) + " or " + std::to_string(single));
      columns = tok.size();
    } else if (tok.size() != columns) {
      throw MeasError(where + ": " + std::to_string(tok.size()) + " columns, expected " +
                      std::to_string(columns));
    }

    std::vector<double> val(columns);
    for (size_t c = 0; c < columns; ++c) {
      char *end = nullptr;
      val[c]    = std::strtod(tok[c].c_str(), &end);
      if (*end != '\0' || end == tok[c].c_str())
        throw MeasError(where + ": column " + std::to_string(c + 1) + " is not a number: '" +
                        tok[c] + "'");
      if (!std::isfinite(val[c]))
        throw MeasError(where + ": column " + std::to_string(c + 1) + " is " + tok[c]);
    }
    const double t = val[0];
    if (!tr.t.empty() && t < tr.t.back()) throw MeasError(where + ": time goes backwards");
    for (size_t k = 0; k < vectors; ++k) {
      if (columns == paired) {
        if (std::fabs(val[2 * k] - t) > 1e-6 * std::fabs(t) + 1e-18)
          throw MeasError(where + ": time columns disagree");
        tr.v[k].push_back(val[2 * k + 1]);
      } else {
        tr.v[k].push_back(val[k + 1]);
      }
    }
    tr.t.push_back(t);
  }
  if (in.bad()) throw MeasError("read error on " + file);
  if (tr.t.size() < 2) throw MeasError(file + ": fewer than two samples");
  return tr;
}

// ==========================================================================================
// Waveform helpers
// ==========================================================================================
// Rising crossings of vdd/2, linearly interpolated. An edge counts only after the signal has
// been a tenth of the supply below the threshold, so ringing does not add edges.
std::vector<double> rising_edges(const Trace &tr, size_t k, double vdd)
{
  const auto         &v     = tr.v[k];
  const double        th    = vdd / 2;
  const double        rearm = th - 0.1 * vdd;
  std::vector<double> edges;
  bool                armed = v[0] < rearm;
  for (size_t i = 1; i < v.size(); ++i) {
    if (v[i] < rearm) armed = true;
    if (armed && v[i - 1] < th && v[i] >= th) {
      const double frac = (th - v[i - 1]) / (v[i] - v[i - 1]);
      edges.push_back(tr.t[i - 1] + frac * (tr.t[i] - tr.t[i - 1]));
      armed = false;
    }
  }
  return edges;
}

double value_at(const Trace &tr, size_t k, double t)
{
  if (t < tr.t.front() || t > tr.t.back()) throw MeasError("a sample time lies outside the file");
  size_t i = std::upper_bound(tr.t.begin(), tr.t.end(), t) - tr.t.begin();
  if (i >= tr.t.size()) return tr.v[k].back();
  if (i == 0) return tr.v[k].front();
  const double a = tr.t[i - 1], b = tr.t[i];
  if (b <= a) return tr.v[k][i];
  return tr.v[k][i - 1] + (tr.v[k][i] - tr.v[k][i - 1]) * (t - a) / (b - a);
}

// mean of vector k over [t0, t1], by the trapezoid rule on the samples
double mean_value(const Trace &tr, size_t k, double t0, double t1)
{
  double area = 0;
  for (size_t i = 0; i + 1 < tr.t.size(); ++i) {
    const double a = std::fmax(tr.t[i], t0);
    const double b = std::fmin(tr.t[i + 1], t1);
    if (b <= a) continue;
    area += 0.5 * (value_at(tr, k, a) + value_at(tr, k, b)) * (b - a);
  }
  return area / (t1 - t0);
}

void print(const std::string &name, double value)
{
  if (!std::isfinite(value)) throw MeasError(name + " is not finite");
  std::printf("%s = %.9g\n", name.c_str(), value);
}

// phase of each div edge against the nearest reference edge, in degrees, div late positive
struct Comparison {
  double ref, div, deg;
};

std::vector<Comparison> comparisons(const std::vector<double> &ref, const std::vector<double> &div,
                                    double from, double tref)
{
  std::vector<Comparison> out;
  for (double d : div) {
    if (d < from) continue;
    auto   it   = std::lower_bound(ref.begin(), ref.end(), d);
    double best = NAN;
    if (it != ref.end()) best = *it;
    if (it != ref.begin() && (std::isnan(best) || d - *(it - 1) < best - d)) best = *(it - 1);
    if (std::isnan(best) || std::fabs(d - best) > 0.5 * tref) continue;
    out.push_back({best, d, (d - best) * 360 / tref});
  }
  return out;
}

// ==========================================================================================
// Programmed ratio
// ==========================================================================================
// frac of div cycle k, the triangle starting at its top and falling first
double frac_of(const Options &opt, long k)
{
  const long   period = static_cast<long>(2 * opt.half);
  const long   m      = k % period;
  const double down   = m < opt.half ? m : period - m;
  return opt.top - opt.step * down;
}

// programmed ring phase in cycles after x div cycles from the modulator's first edge
double programmed_phase(const Options &opt, double x)
{
  double     sum = 0;
  const long n   = static_cast<long>(std::floor(x));
  for (long k = 0; k < n; ++k) sum += 16 + frac_of(opt, k) / 16777216.0;
  return sum + (x - n) * (16 + frac_of(opt, n) / 16777216.0);
}

// ==========================================================================================
// Settling run
// ==========================================================================================
int settle(const Options &opt)
{
  const Trace  tr   = read_trace(opt.file, 3);
  const double tref = 1 / opt.fref;
  if (tr.t.back() < opt.until - 1e-12) {
    char text[160];
    std::snprintf(text, sizeof text, "the run ended at %.6g s, before %.6g s", tr.t.back(), opt.until);
    throw MeasError(text);
  }
  const auto ref = rising_edges(tr, 0, opt.vdd);
  const auto div = rising_edges(tr, 1, opt.vdd);
  auto       it  = std::lower_bound(div.begin(), div.end(), opt.release);
  if (it == div.end()) throw MeasError("no div edge after the release");
  const double d0 = *it;

  // ring phase in cycles at time t
  std::vector<double> ring;
  if (opt.phase_scale <= 0) ring = rising_edges(tr, 2, opt.vdd);
  auto phase = [&](double t) {
    if (opt.phase_scale > 0) return value_at(tr, 2, t) * opt.phase_scale;
    auto up = std::upper_bound(ring.begin(), ring.end(), t);
    if (up == ring.begin() || up == ring.end()) throw MeasError("no ring edge around a window edge");
    const double a = *(up - 1), b = *up;
    return (up - ring.begin() - 1) + (t - a) / (b - a);
  };

  // window of the last reference edges, all well after the first div edge
  const int n = opt.window;
  if (ref.size() < static_cast<size_t>(n) + 1) throw MeasError("too few reference edges");
  const size_t last  = ref.size() - 1;
  const size_t first = last - n;
  if (ref[first] < d0 + 2 * tref) throw MeasError("the window starts before the loop has run");
  const double fmeas = n / (ref[last] - ref[first]);
  if (std::fabs(fmeas / opt.fref - 1) > 1e-3) throw MeasError("reference frequency is off --fref");

  // least-squares slope of the ring's phase less the programmed phase, in cycles a period
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (size_t i = first; i <= last; ++i) {
    const double x = static_cast<double>(i - first);
    const double y = phase(ref[i]) - programmed_phase(opt, (ref[i] - d0) / tref);
    sx += x;
    sy += y;
    sxx += x * x;
    sxy += x * y;
  }
  const double m     = n + 1;
  const double slope = (m * sxy - sx * sy) / (m * sxx - sx * sx);
  const double nprog = (programmed_phase(opt, (ref[last] - d0) / tref) -
                        programmed_phase(opt, (ref[first] - d0) / tref)) / n;
  const double ferr  = slope / nprog * 1e6;

  const auto comp = comparisons(ref, div, opt.release, tref);
  if (comp.empty()) throw MeasError("no comparison after the release");
  std::vector<double> end_deg;
  for (const auto &c : comp)
    if (c.div >= ref[first]) end_deg.push_back(c.deg);
  if (end_deg.size() < 12) throw MeasError("fewer than 12 comparisons in the window");
  double mean = 0;
  for (size_t i = end_deg.size() - 12; i < end_deg.size(); ++i) mean += end_deg[i] / 12;

  print("ferr_ppm", std::fabs(ferr));
  print("ferr_signed_ppm", ferr);
  print("nprog", nprog);
  print("fvco_ghz", (nprog + slope) * opt.fref * 1e-9);
  print("window_cycles", n);
  print("phase0_deg", comp.front().deg);
  print("phase_end_deg", mean);
  return 0;
}

// ==========================================================================================
// In-lock run
// ==========================================================================================
int inlock(const Options &opt)
{
  enum { REF, DIV, CLK, MC, VCTRL, C1, POWER };
  const Trace  tr   = read_trace(opt.file, 7);
  const double tref = 1 / opt.fref;
  if (tr.t.back() < opt.until - 1e-12) {
    char text[160];
    std::snprintf(text, sizeof text, "the run ended at %.6g s, before %.6g s", tr.t.back(), opt.until);
    throw MeasError(text);
  }
  const auto ref = rising_edges(tr, REF, opt.vdd);
  const auto clk = rising_edges(tr, CLK, opt.vdd);
  auto       div = rising_edges(tr, DIV, opt.vdd);
  div.erase(div.begin(), std::lower_bound(div.begin(), div.end(), opt.release));
  if (div.size() < 11) throw MeasError("fewer than ten div cycles after the release");
  if (clk.size() < 2) throw MeasError("no ring clock");

  // Count boundaries sit half a ring period before the ring edge that each div edge follows,
  // taking the first div edge's latency for all, so no boundary falls on a ring edge.
  std::vector<double> periods;
  for (size_t i = 1; i < clk.size(); ++i)
    if (clk[i] > div.front()) periods.push_back(clk[i] - clk[i - 1]);
  if (periods.size() < 16) throw MeasError("too few ring edges after the release");
  std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
  const double tclk = periods[periods.size() / 2];
  auto         prev = std::upper_bound(clk.begin(), clk.end(), div.front());
  if (prev == clk.begin()) throw MeasError("no ring edge before the first div edge");
  const double latency = div.front() - *(prev - 1);

  int count_errors = 0, cycles = 0;
  for (size_t j = 0; j + 1 < div.size(); ++j) {
    const double b0    = div[j] - latency - tclk / 2;
    const double b1    = div[j + 1] - latency - tclk / 2;
    const long   count = std::lower_bound(clk.begin(), clk.end(), b1) -
                         std::lower_bound(clk.begin(), clk.end(), b0);
    const double tmc   = div[j] + opt.mc_sample * tclk;
    const int    mc    = value_at(tr, MC, tmc) > opt.vdd / 2 ? 1 : 0;
    if (count != 16 + mc) ++count_errors;
    ++cycles;
  }

  // net pump charge of each comparison from the filter's two capacitors
  const auto comp   = comparisons(ref, div, opt.release, tref);
  auto       charge = [&](const Comparison &c) -> double {
    const double t0 = std::fmin(c.ref, c.div) - tref / 4;
    const double t1 = std::fmax(c.ref, c.div) + tref / 4;
    if (t1 > tr.t.back()) return NAN;
    return opt.c1 * (value_at(tr, C1, t1) - value_at(tr, C1, t0)) +
           opt.c2 * (value_at(tr, VCTRL, t1) - value_at(tr, VCTRL, t0));
  };
  int sign_errors = 0, signed_count = 0;
  for (const auto &c : comp) {
    if (std::fabs(c.deg) < opt.sign_min) continue;
    const double q = charge(c);
    if (std::isnan(q)) continue;
    ++signed_count;
    if (q * c.deg <= 0) ++sign_errors;
  }
  if (signed_count == 0) throw MeasError("no comparison with a phase error to check the sign of");

  // first comparisons one by one; sign 1 is a correction toward lock, 0 below --sign-min
  if (static_cast<size_t>(opt.show) > comp.size()) throw MeasError("fewer comparisons than --show asks for");
  for (int k = 0; k < opt.show; ++k) {
    const double q = charge(comp[k]);
    if (std::isnan(q)) throw MeasError("a shown comparison runs past the end of the file");
    const std::string name = "comparison" + std::to_string(k + 1);
    print(name + "_deg", comp[k].deg);
    print(name + "_fc", q * 1e15);
    print(name + "_sign", std::fabs(comp[k].deg) < opt.sign_min ? 0 : (q * comp[k].deg > 0 ? 1 : -1));
  }

  // power over whole div cycles
  const double power = mean_value(tr, POWER, div.front(), div.back()) * 1e3;
  if (power < 0) throw MeasError("the supply power is negative: its sign is wrong");

  double end_mean = 0;
  const size_t tail = std::min<size_t>(comp.size(), 9);
  for (size_t i = comp.size() - tail; i < comp.size(); ++i) end_mean += comp[i].deg / tail;

  print("count_errors", count_errors);
  print("div_cycles", cycles);
  print("sign_errors", sign_errors);
  print("signed_comparisons", signed_count);
  print("power_mw", power);
  print("phase0_deg", comp.front().deg);
  print("phase_end_deg", end_mean);
  print("fring_ghz", 1e-9 / tclk);
  return 0;
}

}  // namespace

int main(int argc, char **argv)
{
  Options opt;
  try {
    opt = parse_options(argc, argv);
  } catch (const MeasError &e) {
    std::fprintf(stderr, "loopmeas: %s\n\n%s", e.what(), usage_text);
    return 2;
  }
  try {
    return opt.mode == "settle" ? settle(opt) : inlock(opt);
  } catch (const std::exception &e) {
    std::fprintf(stderr, "loopmeas: %s\n", e.what());
    return 1;
  }
}
