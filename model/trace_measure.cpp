// ------------------------------------------------------------------------------------------
// trace_measure.cpp : lock and step figures from loop traces
// ------------------------------------------------------------------------------------------
#include "trace_measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>

namespace pll {

namespace {

void add(Figures &figs, const std::string &name, double value)
{
  if (!std::isfinite(value)) throw MeasError(name + " is not finite");
  figs.emplace_back(name, value);
}

// phase of a div edge against the nearest reference edge, in degrees, div late positive
struct Comparison {
  double ref, div, deg;
};

}  // namespace

// ==========================================================================================
// Reading the wrdata file
// ==========================================================================================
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

namespace {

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

// ==========================================================================================
// Detector comparisons and the programmed ratio
// ==========================================================================================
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

// frac of div cycle k, the triangle starting at its top and falling first, or held at its
// bottom
double frac_of(const MeasOptions &opt, long k)
{
  const long   period = static_cast<long>(2 * opt.half);
  const long   m      = k % period;
  const double down   = opt.hold ? opt.half : (m < opt.half ? m : period - m);
  return opt.top - opt.step * down;
}

}  // namespace

// programmed ring phase in cycles after x div cycles from the modulator's first edge
double programmed_phase(const MeasOptions &opt, double x)
{
  double     sum = 0;
  const long n   = static_cast<long>(std::floor(x));
  for (long k = 0; k < n; ++k) sum += 16 + frac_of(opt, k) / 16777216.0;
  return sum + (x - n) * (16 + frac_of(opt, n) / 16777216.0);
}

// ==========================================================================================
// Settling run
// ==========================================================================================
Figures settle_figures(const MeasOptions &opt, const std::string &file)
{
  Figures      figs;
  const Trace  tr   = read_trace(file, 3);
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

  // window of the last reference edges, or of those before window_end, well after the
  // first div edge
  const int n     = opt.window;
  size_t    count = ref.size();
  if (opt.window_end > 0) count = std::lower_bound(ref.begin(), ref.end(), opt.window_end) - ref.begin();
  if (count < static_cast<size_t>(n) + 1) throw MeasError("too few reference edges");
  const size_t last  = count - 1;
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
    if (c.div >= ref[first] && c.ref <= ref[last]) end_deg.push_back(c.deg);
  if (end_deg.size() < 12) throw MeasError("fewer than 12 comparisons in the window");
  double mean = 0;
  for (size_t i = end_deg.size() - 12; i < end_deg.size(); ++i) mean += end_deg[i] / 12;

  add(figs, "ferr_ppm", std::fabs(ferr));
  add(figs, "ferr_signed_ppm", ferr);
  add(figs, "nprog", nprog);
  add(figs, "fvco_ghz", (nprog + slope) * opt.fref * 1e-9);
  add(figs, "window_cycles", n);
  add(figs, "phase0_deg", comp.front().deg);
  add(figs, "phase_end_deg", mean);
  return figs;
}

// ==========================================================================================
// In-lock run
// ==========================================================================================
Figures inlock_figures(const MeasOptions &opt, const std::string &file)
{
  enum { REF, DIV, CLK, MC, VCTRL, C1, POWER };
  Figures      figs;
  const Trace  tr   = read_trace(file, 7);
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
    add(figs, name + "_deg", comp[k].deg);
    add(figs, name + "_fc", q * 1e15);
    add(figs, name + "_sign", std::fabs(comp[k].deg) < opt.sign_min ? 0 : (q * comp[k].deg > 0 ? 1 : -1));
  }

  // power over whole div cycles
  const double power = mean_value(tr, POWER, div.front(), div.back()) * 1e3;
  if (power < 0) throw MeasError("the supply power is negative: its sign is wrong");

  double end_mean = 0;
  const size_t tail = std::min<size_t>(comp.size(), 9);
  for (size_t i = comp.size() - tail; i < comp.size(); ++i) end_mean += comp[i].deg / tail;

  add(figs, "count_errors", count_errors);
  add(figs, "div_cycles", cycles);
  add(figs, "sign_errors", sign_errors);
  add(figs, "signed_comparisons", signed_count);
  add(figs, "power_mw", power);
  add(figs, "phase0_deg", comp.front().deg);
  add(figs, "phase_end_deg", end_mean);
  add(figs, "fring_ghz", 1e-9 / tclk);
  return figs;
}


// ==========================================================================================
// Edge lists
// ==========================================================================================
EdgeTrace read_edge_list(const std::string &file)
{
  std::ifstream in(file);
  if (!in) throw MeasError("cannot open " + file + ": " + std::strerror(errno));
  EdgeTrace   e;
  bool        ended = false;
  double      last  = -INFINITY;
  std::string line;
  long        lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    const std::string  where = file + ":" + std::to_string(lineno);
    std::istringstream words(line);
    std::string        kind;
    if (!(words >> kind) || kind[0] == '#') continue;
    if (ended) throw MeasError(where + ": a line after end");
    std::vector<double> val;
    for (std::string w; words >> w;) {
      char  *stop = nullptr;
      double x    = std::strtod(w.c_str(), &stop);
      if (*stop != '\0' || stop == w.c_str() || !std::isfinite(x))
        throw MeasError(where + ": not a number: '" + w + "'");
      val.push_back(x);
    }
    const size_t want = kind == "ref" ? 2 : (kind == "div" || kind == "end") ? 1 : 0;
    if (want == 0) throw MeasError(where + ": unknown line '" + kind + "'");
    if (val.size() != want) throw MeasError(where + ": " + kind + " takes " + std::to_string(want) + " values");
    if (val[0] < last) throw MeasError(where + ": time goes backwards");
    last = val[0];
    if (kind == "ref") {
      e.ref.push_back(val[0]);
      e.ref_phase.push_back(val[1]);
    } else if (kind == "div") {
      e.div.push_back(val[0]);
    } else {
      e.end = val[0];
      ended = true;
    }
  }
  if (in.bad()) throw MeasError("read error on " + file);
  if (!ended) throw MeasError(file + ": no end line, the trace is cut short");
  if (e.ref.size() < 2) throw MeasError(file + ": fewer than two reference edges");
  return e;
}

void write_edge_list(const std::string &file, const EdgeTrace &e)
{
  std::FILE *f = std::fopen(file.c_str(), "w");
  if (!f) throw MeasError("cannot write " + file + ": " + std::strerror(errno));
  std::fprintf(f, "# reference edges with the ring's phase in cycles, div edges, and the run's end\n");
  size_t i = 0, j = 0;
  while (i < e.ref.size() || j < e.div.size()) {
    if (j >= e.div.size() || (i < e.ref.size() && e.ref[i] <= e.div[j])) {
      std::fprintf(f, "ref %.15e %.12f\n", e.ref[i], e.ref_phase[i]);
      ++i;
    } else {
      std::fprintf(f, "div %.15e\n", e.div[j]);
      ++j;
    }
  }
  std::fprintf(f, "end %.15e\n", e.end);
  if (std::fclose(f) != 0) throw MeasError("cannot write " + file);
}

EdgeTrace edges_from_trace(const Trace &tr, double vdd, double phase_scale)
{
  if (!(phase_scale > 0)) throw MeasError("a phase trace needs its phase scale");
  EdgeTrace e;
  e.ref = rising_edges(tr, 0, vdd);
  e.div = rising_edges(tr, 1, vdd);
  for (double t : e.ref) e.ref_phase.push_back(value_at(tr, 2, t) * phase_scale);
  e.end = tr.t.back();
  if (e.ref.size() < 2) throw MeasError("fewer than two reference edges");
  return e;
}

EdgeTrace read_edges(const std::string &file, double vdd, double phase_scale)
{
  std::ifstream in(file);
  if (!in) throw MeasError("cannot open " + file + ": " + std::strerror(errno));
  std::string line, word;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    if (!(words >> word) || word[0] == '#') continue;
    break;
  }
  if (word == "ref" || word == "div" || word == "end") return read_edge_list(file);
  return edges_from_trace(read_trace(file, 3), vdd, phase_scale);
}

// ==========================================================================================
// Step responses
// ==========================================================================================
namespace {

void check_step(const EdgeTrace &e, double t_step, double t_stop, int before, int pattern)
{
  if (before < 1 || pattern < 1) throw MeasError("a step response needs a baseline and a pattern");
  if (!(t_stop > t_step)) throw MeasError("the step's window ends before it starts");
  if (e.end < t_stop - 1e-12) {
    char text[160];
    std::snprintf(text, sizeof text, "the trace ends at %.6g s, before the step's window ends at %.6g s",
                  e.end, t_stop);
    throw MeasError(text);
  }
}

// Per-cycle values less the mean of the `before` values ahead of t_step, then averaged over
// `pattern` consecutive cycles, each ending by t_stop.
Response averaged(const std::vector<double> &t, const std::vector<double> &y, double t_step,
                  int before, int pattern, double t_stop)
{
  const size_t first = std::lower_bound(t.begin(), t.end(), t_step) - t.begin();
  if (first < static_cast<size_t>(before)) throw MeasError("too few cycles before the step for its baseline");
  double base = 0;
  for (size_t i = first - before; i < first; ++i) base += y[i] / before;

  Response r;
  const size_t p = static_cast<size_t>(pattern);
  for (size_t i = first - before; i + p <= t.size() && t[i + p - 1] <= t_stop; ++i) {
    double tm = 0, ym = 0;
    for (size_t j = i; j < i + p; ++j) {
      tm += t[j] / pattern;
      ym += (y[j] - base) / pattern;
    }
    r.t.push_back(tm);
    r.y.push_back(ym);
  }
  if (r.t.empty() || r.t.back() <= t_step) throw MeasError("no response after the step");
  return r;
}

}  // namespace

Response output_phase_response(const EdgeTrace &e, double t_step, double ratio, double fref,
                               int before, int pattern, double t_stop)
{
  check_step(e, t_step, t_stop, before, pattern);
  if (!(ratio > 1) || !(fref > 0)) throw MeasError("the output phase needs a ratio and fref");
  std::vector<double> t, y;
  for (size_t i = 0; i < e.ref.size(); ++i) {
    if (e.ref[i] > t_stop) break;
    t.push_back(e.ref[i]);
    y.push_back((e.ref_phase[i] - ratio * fref * e.ref[i]) / ratio * 360);
  }
  return averaged(t, y, t_step, before, pattern, t_stop);
}

Response phase_error_response(const EdgeTrace &e, double t_step, double fref, int before,
                              int pattern, double t_stop)
{
  check_step(e, t_step, t_stop, before, pattern);
  const double tref = 1 / fref;
  std::vector<double> t, y;
  for (const auto &c : comparisons(e.ref, e.div, e.ref.front(), tref)) {
    if (c.ref > t_stop) break;
    if (!t.empty() && c.ref <= t.back()) throw MeasError("two div edges against one reference edge");
    if (!t.empty() && c.ref - t.back() > 1.5 * tref) throw MeasError("a div cycle is missing near the step");
    t.push_back(c.ref);
    y.push_back(c.deg);
  }
  return averaged(t, y, t_step, before, pattern, t_stop);
}

// The response peaks broadly, so the sample with the largest deviation moves by several
// cycles with a small change of shape. The least-squares parabola through every sample
// within `band` of that one puts the peak at the top's middle instead, and gives its time to
// a fraction of a cycle. A vertex that falls outside those samples, or a top that does not
// curve down, leaves the largest sample itself.
Peak response_peak(const Response &r, double t_step, double band)
{
  if (!(band > 0 && band < 1)) throw MeasError("the peak band must lie between 0 and 1");
  const size_t n     = r.t.size();
  const size_t first = std::lower_bound(r.t.begin(), r.t.end(), t_step) - r.t.begin();
  if (first >= n) throw MeasError("no response after the step");
  size_t k = first;
  for (size_t i = first; i < n; ++i)
    if (std::fabs(r.y[i]) > std::fabs(r.y[k])) k = i;
  const double sign = r.y[k] < 0 ? -1 : 1;
  const double top  = std::fabs(r.y[k]);
  if (!(top > 0)) throw MeasError("the response does not move");
  const double floor = (1 - band) * top;

  size_t lo = k, hi = k;
  while (lo > first && sign * r.y[lo - 1] >= floor) --lo;
  while (hi + 1 < n && sign * r.y[hi + 1] >= floor) ++hi;
  if (lo == first) throw MeasError("the response peaks at the step");
  if (hi + 2 >= n) throw MeasError("the response has not passed its peak by the band before the window ends");
  while (hi - lo + 1 < 5) {
    if (lo > first) --lo;
    if (hi + 2 < n) ++hi;
    if (lo == first && hi + 2 >= n) break;
  }

  // least squares in x = (t - t_k) / tref-ish scale, for conditioning
  const double scale = r.t[hi] - r.t[lo];
  double s[5] = {0, 0, 0, 0, 0}, b[3] = {0, 0, 0};
  for (size_t i = lo; i <= hi; ++i) {
    const double x = (r.t[i] - r.t[k]) / scale, y = sign * r.y[i];
    double       p = 1;
    for (int d = 0; d < 5; ++d) {
      s[d] += p;
      if (d < 3) b[d] += p * y;
      p *= x;
    }
  }
  double a[3][4] = {{s[0], s[1], s[2], b[0]}, {s[1], s[2], s[3], b[1]}, {s[2], s[3], s[4], b[2]}};
  for (int c = 0; c < 3; ++c) {
    int piv = c;
    for (int rr = c + 1; rr < 3; ++rr)
      if (std::fabs(a[rr][c]) > std::fabs(a[piv][c])) piv = rr;
    for (int j = 0; j < 4; ++j) std::swap(a[c][j], a[piv][j]);
    if (std::fabs(a[c][c]) < 1e-300) throw MeasError("the peak's samples do not fix a parabola");
    for (int rr = 0; rr < 3; ++rr) {
      if (rr == c) continue;
      const double f = a[rr][c] / a[c][c];
      for (int j = 0; j < 4; ++j) a[rr][j] -= f * a[c][j];
    }
  }
  const double c0 = a[0][3] / a[0][0], c1 = a[1][3] / a[1][1], c2 = a[2][3] / a[2][2];

  Peak p;
  p.samples = static_cast<int>(hi - lo + 1);
  p.value   = sign * top;
  p.time    = r.t[k] - t_step;
  if (c2 < 0) {
    const double xv = -c1 / (2 * c2);
    const double tv = r.t[k] + xv * scale;
    if (tv >= r.t[lo] && tv <= r.t[hi]) {
      p.value = sign * (c0 + c1 * xv + c2 * xv * xv);
      p.time  = tv - t_step;
    }
  }
  if (!(p.time > 0)) throw MeasError("the peak does not follow the step");
  return p;
}

double step_error_pct(const Peak &model, const Peak &reference)
{
  if (!(std::fabs(reference.value) > 0) || !(reference.time > 0))
    throw MeasError("the reference response has no peak to compare with");
  const double value = std::fabs(model.value - reference.value) / std::fabs(reference.value);
  const double time  = std::fabs(model.time - reference.time) / reference.time;
  return 100 * std::max(value, time);
}

}  // namespace pll
