// ------------------------------------------------------------------------------------------
// loopmeas.cpp : frequency error and power of a settled loop run
// ------------------------------------------------------------------------------------------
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
    "usage: loopmeas [--cycles N] [--fref HZ] [--vdd V] [--supply p|vi] FILE\n"
    "\n"
    "FILE is the output of ngspice's wrdata with the vectors in this order:\n"
    "  --supply p  (default)  v(ref) v(div) v(vco) p      p in watts\n"
    "  --supply vi            v(ref) v(div) v(vco) v i    power is v * i\n"
    "Each vector is a pair of columns, time then value (8 or 10 columns), or with\n"
    "wr_singlescale one time column then the values (5 or 6 columns). A first line\n"
    "starting with 'time' (wr_vecnames) is skipped.\n"
    "\n"
    "  --cycles N  reference cycles in the window at the end of the run, and the\n"
    "              div cycles counted for the mean ratio from the div edge nearest\n"
    "              the window start (default 12); while those div cycles run past\n"
    "              the end of the file, the window moves back one reference period\n"
    "  --fref HZ   nominal reference frequency; the measured one must lie within\n"
    "              10 % of it (default 300e6)\n"
    "  --vdd V     clock threshold V/2 (default: the middle of each clock's range)\n";

struct Options {
  int         cycles = 12;
  double      fref   = 300e6;
  double      vdd    = 0.0;
  bool        vi     = false;
  std::string file;
};

struct Trace {
  std::vector<double> t, ref, div, vco, p;
};

// A failure of the input or the measurement, reported on stderr with no figure printed.
struct MeasError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ==========================================================================================
// Command line
// ==========================================================================================
double parse_number(const std::string &text, const char *what)
{
  errno = 0;
  char  *end   = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw MeasError(std::string("bad value '") + text + "' for " + what);
  return value;
}

Options parse_options(int argc, char **argv)
{
  Options opt;
  for (int i = 1; i < argc; ++i) {
    std::string arg = argv[i];
    auto next = [&](const char *name) -> std::string {
      if (i + 1 >= argc) throw MeasError(std::string(name) + " needs a value");
      return argv[++i];
    };
    if (arg == "--cycles") {
      double n = parse_number(next("--cycles"), "--cycles");
      if (n < 1 || n > 100000 || n != std::floor(n))
        throw MeasError("--cycles must be a whole number from 1 to 100000");
      opt.cycles = static_cast<int>(n);
    } else if (arg == "--fref") {
      opt.fref = parse_number(next("--fref"), "--fref");
      if (opt.fref <= 0) throw MeasError("--fref must be positive");
    } else if (arg == "--vdd") {
      opt.vdd = parse_number(next("--vdd"), "--vdd");
      if (opt.vdd <= 0) throw MeasError("--vdd must be positive");
    } else if (arg == "--supply") {
      std::string mode = next("--supply");
      if (mode == "p")       opt.vi = false;
      else if (mode == "vi") opt.vi = true;
      else throw MeasError("--supply takes p or vi, not '" + mode + "'");
    } else if (arg == "-h" || arg == "--help") {
      std::fputs(usage_text, stdout);
      std::exit(0);
    } else if (arg.size() > 1 && arg[0] == '-') {
      throw MeasError("unknown option " + arg);
    } else if (opt.file.empty()) {
      opt.file = arg;
    } else {
      throw MeasError("more than one input file");
    }
  }
  if (opt.file.empty()) throw MeasError("no input file");
  return opt;
}

// ==========================================================================================
// Reading the wrdata file
// ==========================================================================================
Trace read_trace(const Options &opt)
{
  std::ifstream in(opt.file);
  if (!in) throw MeasError("cannot open " + opt.file + ": " + std::strerror(errno));

  const size_t vectors = opt.vi ? 5 : 4;
  const size_t paired  = 2 * vectors;
  const size_t single  = 1 + vectors;
  size_t       columns = 0;
  Trace        tr;
  std::string  line;
  long         lineno = 0;

  while (std::getline(in, line)) {
    ++lineno;
    const std::string where = opt.file + ":" + std::to_string(lineno);
    std::istringstream  words(line);
    std::vector<std::string> tok;
    for (std::string w; words >> w;) tok.push_back(w);
    if (tok.empty()) continue;

    // header of wr_vecnames
    if (lineno == 1 && (tok[0] == "time" || tok[0] == "TIME")) {
      if (tok.size() != paired && tok.size() != single)
        throw MeasError(where + ": header has " + std::to_string(tok.size()) +
                        " columns, expected " + std::to_string(paired) + " or " +
                        std::to_string(single));
      columns = tok.size();
      continue;
    }

    if (columns == 0) {
      if (tok.size() != paired && tok.size() != single)
        throw MeasError(where + ": " + std::to_string(tok.size()) + " columns, expected " +
                        std::to_string(paired) + " or " + std::to_string(single) +
                        " for --supply " + (opt.vi ? "vi" : "p"));
      columns = tok.size();
    } else if (tok.size() != columns) {
      throw MeasError(where + ": " + std::to_string(tok.size()) + " columns, expected " +
                      std::to_string(columns));
    }

    std::vector<double> val(columns);
    for (size_t c = 0; c < columns; ++c) {
      errno = 0;
      char *end = nullptr;
      val[c] = std::strtod(tok[c].c_str(), &end);
      if (*end != '\0' || end == tok[c].c_str())
        throw MeasError(where + ": column " + std::to_string(c + 1) + " is not a number: '" +
                        tok[c] + "'");
      if (!std::isfinite(val[c]))
        throw MeasError(where + ": column " + std::to_string(c + 1) + " is " + tok[c]);
    }

    // value of vector k, and the time columns of a paired file must agree
    std::vector<double> v(vectors);
    const double t = val[0];
    for (size_t k = 0; k < vectors; ++k) {
      if (columns == paired) {
        const double tk = val[2 * k];
        if (std::fabs(tk - t) > 1e-6 * std::fabs(t) + 1e-18)
          throw MeasError(where + ": time columns disagree");
        v[k] = val[2 * k + 1];
      } else {
        v[k] = val[k + 1];
      }
    }
    if (!tr.t.empty() && t < tr.t.back())
      throw MeasError(where + ": time goes backwards");

    tr.t.push_back(t);
    tr.ref.push_back(v[0]);
    tr.div.push_back(v[1]);
    tr.vco.push_back(v[2]);
    tr.p.push_back(opt.vi ? v[3] * v[4] : v[3]);
  }
  if (in.bad()) throw MeasError("read error on " + opt.file);
  if (tr.t.size() < 2) throw MeasError(opt.file + ": fewer than two samples");
  return tr;
}

// ==========================================================================================
// Edges
// ==========================================================================================
// Rising crossings of the threshold, linearly interpolated. An edge counts only after the
// signal has been a tenth of its swing below the threshold, so ringing near the threshold
// does not add edges.
std::vector<double> rising_edges(const std::vector<double> &t, const std::vector<double> &v,
                                 double vdd)
{
  double lo = v[0], hi = v[0];
  for (double x : v) {
    lo = std::fmin(lo, x);
    hi = std::fmax(hi, x);
  }
  const double th    = vdd > 0 ? vdd / 2 : (lo + hi) / 2;
  const double swing = vdd > 0 ? vdd : hi - lo;
  std::vector<double> edges;
  if (swing <= 0) return edges;

  const double rearm = th - 0.1 * swing;
  bool         armed = v[0] < rearm;
  for (size_t i = 1; i < v.size(); ++i) {
    if (v[i] < rearm) armed = true;
    if (armed && v[i - 1] < th && v[i] >= th) {
      const double frac = (th - v[i - 1]) / (v[i] - v[i - 1]);
      edges.push_back(t[i - 1] + frac * (t[i] - t[i - 1]));
      armed = false;
    }
  }
  return edges;
}

// ==========================================================================================
// Mean power over a window
// ==========================================================================================
double interp(const Trace &tr, size_t i, double t)
{
  const double dt = tr.t[i + 1] - tr.t[i];
  if (dt <= 0) return tr.p[i];
  return tr.p[i] + (tr.p[i + 1] - tr.p[i]) * (t - tr.t[i]) / dt;
}

double mean_power(const Trace &tr, double t0, double t1)
{
  double area = 0;
  for (size_t i = 0; i + 1 < tr.t.size(); ++i) {
    const double a = std::fmax(tr.t[i], t0);
    const double b = std::fmin(tr.t[i + 1], t1);
    if (b <= a) continue;
    area += 0.5 * (interp(tr, i, a) + interp(tr, i, b)) * (b - a);
  }
  return area / (t1 - t0);
}

// ==========================================================================================
// Measurement
// ==========================================================================================
void print(const char *name, double value)
{
  std::printf("%s = %.9g\n", name, value);
}

int measure(const Options &opt)
{
  const Trace tr = read_trace(opt);
  const auto  ref = rising_edges(tr.t, tr.ref, opt.vdd);
  const auto  div = rising_edges(tr.t, tr.div, opt.vdd);
  const auto  vco = rising_edges(tr.t, tr.vco, opt.vdd);
  const int   n   = opt.cycles;

  // window of the last full reference periods, moved back a period at a time while the
  // div cycles counted from its start run past the end of the file
  if (ref.size() < static_cast<size_t>(n) + 1)
    throw MeasError("only " + std::to_string(ref.size()) + " reference edges, need " +
                    std::to_string(n + 1));
  if (div.empty()) throw MeasError("no div edge in the file");
  size_t last = ref.size() - 1;
  size_t j    = 0;
  for (;; --last) {
    const double start = ref[last - n];
    j = 0;
    for (size_t k = 1; k < div.size(); ++k)
      if (std::fabs(div[k] - start) < std::fabs(div[j] - start)) j = k;
    if (j + n < div.size()) break;
    if (last == static_cast<size_t>(n))
      throw MeasError("fewer than " + std::to_string(n) + " div cycles after any window start");
  }
  const double ws   = ref[last - n];
  const double we   = ref[last];
  const double fref = n / (we - ws);
  if (std::fabs(fref / opt.fref - 1) > 0.1) {
    char text[128];
    std::snprintf(text, sizeof text, "reference frequency %.6g Hz is not within 10 %% of %.6g",
                  fref, opt.fref);
    throw MeasError(text);
  }

  bool div_inside = false;
  for (double d : div) div_inside = div_inside || (d >= ws && d <= we);
  if (!div_inside) throw MeasError("no div edge in the window");

  // VCO frequency from its first and last edges in the window
  size_t v0 = 0;
  while (v0 < vco.size() && vco[v0] < ws) ++v0;
  size_t v1 = v0;
  while (v1 < vco.size() && vco[v1] <= we) ++v1;
  if (v1 - v0 < 2) throw MeasError("fewer than two VCO edges in the window");
  const double fvco = (v1 - v0 - 1) / (vco[v1 - 1] - vco[v0]);

  // mean ratio over div cycles from the div edge nearest the window start
  size_t count = 0;
  for (double e : vco) count += (e >= div[j] && e < div[j + n]) ? 1 : 0;
  if (count == 0) throw MeasError("no VCO edge between the div edges");
  const double nmean = static_cast<double>(count) / n;

  const double ferr  = (fvco / (nmean * fref) - 1) * 1e6;
  const double power = std::fabs(mean_power(tr, ws, we)) * 1e3;

  const double figures[] = {ferr, nmean, fvco, power, fref};
  for (double f : figures)
    if (!std::isfinite(f)) throw MeasError("a figure is not finite");

  print("ferr_ppm", std::fabs(ferr));
  print("ferr_signed_ppm", ferr);
  print("nmean", nmean);
  print("fvco_ghz", fvco * 1e-9);
  print("fref_mhz", fref * 1e-6);
  print("power_mw", power);
  print("cycles", static_cast<double>(ref.size() - 1));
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
    return measure(opt);
  } catch (const MeasError &e) {
    std::fprintf(stderr, "loopmeas: %s\n", e.what());
    return 1;
  } catch (const std::exception &e) {
    std::fprintf(stderr, "loopmeas: %s\n", e.what());
    return 1;
  }
}
