// ------------------------------------------------------------------------------------------
// block_params.cpp : block parameters, ring interpolation and text form
// ------------------------------------------------------------------------------------------
#include "pll_model.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace pll {

namespace {

// ==========================================================================================
// Ring curve interpolation
// ==========================================================================================
// Cubic Hermite through the points, with each tangent taken from the parabola through the
// point and its neighbours. Outside the points the curve goes on along the end tangent.
double parabola_slope(double x0, double y0, double x1, double y1, double x2, double y2, double x)
{
  double d01 = (y1 - y0) / (x1 - x0);
  double d12 = (y2 - y1) / (x2 - x1);
  double a   = (d12 - d01) / (x2 - x0);
  return d01 + a * (2 * x - x0 - x1);
}

double tangent(const RingCurve &c, size_t i)
{
  size_t n = c.vctrl.size();
  if (n == 2) return (c.freq[1] - c.freq[0]) / (c.vctrl[1] - c.vctrl[0]);
  size_t k = i == 0 ? 0 : (i == n - 1 ? n - 3 : i - 1);
  return parabola_slope(c.vctrl[k], c.freq[k], c.vctrl[k + 1], c.freq[k + 1], c.vctrl[k + 2],
                        c.freq[k + 2], c.vctrl[i]);
}

int shape_band(const std::array<RingCurve, 16> &ring, int band)
{
  for (int d = 1; d < 16; ++d)
    for (int b : {band - d, band + d})
      if (b >= 0 && b < 16 && ring[b].vctrl.size() >= 3) return b;
  return -1;
}

// ==========================================================================================
// Text form
// ==========================================================================================
double to_number(const std::string &text, const std::string &where)
{
  errno     = 0;
  char  *end = nullptr;
  double v   = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
    throw std::runtime_error(where + ": bad number '" + text + "'");
  return v;
}

std::vector<double> to_numbers(const std::string &text, const std::string &where)
{
  std::istringstream in(text);
  std::vector<double> out;
  std::string word;
  while (in >> word) out.push_back(to_number(word, where));
  if (out.empty()) throw std::runtime_error(where + ": no value");
  return out;
}

std::string trim_space(const std::string &s)
{
  size_t a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  size_t b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

std::string key_name(const char *stem, int index, int width)
{
  char buf[32];
  std::snprintf(buf, sizeof buf, "%s_%0*d", stem, width, index);
  return buf;
}

}  // namespace

// ==========================================================================================
// Ring table
// ==========================================================================================
RingTable::RingTable(const std::array<RingCurve, 16> &ring)
{
  for (int b = 0; b < 16; ++b) {
    const RingCurve *c = &ring[b];
    double k = 1;
    RingCurve scaled;
    if (c->vctrl.size() == 1) {
      int s = shape_band(ring, b);
      if (s < 0) throw std::runtime_error("no ring band has three or more points");
      RingTable shape_only(ring, s);
      double f0, m0;
      shape_only.eval(s, c->vctrl[0], &f0, &m0);
      k      = c->freq[0] / f0;
      scaled = ring[s];
      c      = &scaled;
    }
    Curve &out = curves_[b];
    for (size_t i = 0; i < c->vctrl.size(); ++i) {
      out.v.push_back(c->vctrl[i]);
      out.f.push_back(k * c->freq[i]);
      out.m.push_back(k * tangent(*c, i));
    }
  }
}

RingTable::RingTable(const std::array<RingCurve, 16> &ring, int band)
{
  const RingCurve &c = ring[band];
  Curve &out         = curves_[band];
  for (size_t i = 0; i < c.vctrl.size(); ++i) {
    out.v.push_back(c.vctrl[i]);
    out.f.push_back(c.freq[i]);
    out.m.push_back(tangent(c, i));
  }
}

void RingTable::eval(int band, double v, double *f, double *slope) const
{
  if (band < 0 || band > 15) throw std::out_of_range("ring band out of range");
  const Curve &c = curves_[band];
  size_t n       = c.v.size();
  if (n == 0) throw std::runtime_error("ring band without points");
  if (v <= c.v.front() || v >= c.v.back()) {
    size_t i = v <= c.v.front() ? 0 : n - 1;
    *f       = c.f[i] + c.m[i] * (v - c.v[i]);
    *slope   = c.m[i];
    return;
  }
  size_t i = 0;
  while (v > c.v[i + 1]) ++i;
  double h  = c.v[i + 1] - c.v[i];
  double s  = (v - c.v[i]) / h;
  double m0 = c.m[i] * h, m1 = c.m[i + 1] * h;
  double y0 = c.f[i], y1 = c.f[i + 1];
  double s2 = s * s, s3 = s2 * s;
  *f = (2 * s3 - 3 * s2 + 1) * y0 + (s3 - 2 * s2 + s) * m0 + (-2 * s3 + 3 * s2) * y1 +
       (s3 - s2) * m1;
  *slope = ((6 * s2 - 6 * s) * y0 + (3 * s2 - 4 * s + 1) * m0 + (-6 * s2 + 6 * s) * y1 +
            (3 * s2 - 2 * s) * m1) / h;
}

// ==========================================================================================
// Accessors
// ==========================================================================================
double BlockParams::ring_freq(int band, double v) const
{
  double f, m;
  RingTable(ring).eval(band, v, &f, &m);
  return f;
}

double BlockParams::ring_slope(int band, double v) const
{
  double f, m;
  RingTable(ring).eval(band, v, &f, &m);
  return m;
}

double BlockParams::vpre_lsb() const
{
  return (vpre.back() - vpre.front()) / static_cast<double>(vpre.size() - 1);
}

double BlockParams::recovery_share(bool up, int trim, size_t segment) const
{
  const auto &table = up ? recovery_up : recovery_dn;
  double w = trim / 7.0;
  return (1 - w) * table[0].at(segment) + w * table[1].at(segment);
}

void BlockParams::check() const
{
  auto positive = [](double v, const char *name) {
    if (!(v > 0) || !std::isfinite(v))
      throw std::runtime_error(std::string("parameter ") + name + " must be positive");
  };
  positive(fref, "fref");
  positive(vdd, "vdd");
  positive(r_filter, "r_filter");
  positive(c1, "c1");
  positive(c2, "c2");
  positive(r_pchg1, "r_pchg1");
  positive(r_pchg2, "r_pchg2");
  if (!std::isfinite(vctrl_min) || !std::isfinite(vctrl_max) || vctrl_min < 0 ||
      !(vctrl_max > vctrl_min) || vctrl_max > vdd)
    throw std::runtime_error("parameters vctrl_min and vctrl_max must lie in order within 0 to vdd");
  positive(pfd_reset_delay, "pfd_reset_delay");
  positive(presc_latency, "presc_latency");
  positive(mc_sample_cycles, "mc_sample_cycles");
  if (presc_first < 1 || presc_first > 40)
    throw std::runtime_error("parameter presc_first must be 1 to 40 ring edges");
  if (mc_sample_cycles >= 15) throw std::runtime_error("mc_sample_cycles must be under 15");
  for (int k = 0; k < 8; ++k) {
    positive(i_up[k], "i_up");
    positive(i_dn[k], "i_dn");
  }
  for (double v : vcal) positive(v, "vcal");
  size_t n = recovery_time.size();
  if (n < 2 || recovery_time[0] != 0)
    throw std::runtime_error("pump recovery needs two or more segments from 0");
  for (size_t k = 1; k < n; ++k)
    if (!(recovery_time[k] > recovery_time[k - 1]) || !std::isfinite(recovery_time[k]))
      throw std::runtime_error("pump recovery times not ascending");
  for (const auto *table : {&recovery_up, &recovery_dn})
    for (const auto &shares : *table) {
      if (shares.size() != n) throw std::runtime_error("pump recovery shares and times differ in number");
      for (double v : shares)
        if (!std::isfinite(v) || v < -1 || v > 2)
          throw std::runtime_error("pump recovery share outside -1 to 2");
      if (shares.back() != 1) throw std::runtime_error("pump recovery does not end settled");
    }
  if (vpre.size() < 2) throw std::runtime_error("vpre needs two or more codes");
  for (double v : vpre) positive(v, "vpre");
  bool shaped = false;
  for (int b = 0; b < 16; ++b) {
    const RingCurve &c = ring[b];
    if (c.vctrl.empty() || c.vctrl.size() != c.freq.size())
      throw std::runtime_error("ring band " + std::to_string(b) + " has no points");
    for (size_t i = 0; i < c.vctrl.size(); ++i) {
      positive(c.freq[i], "ring frequency");
      if (i > 0 && !(c.vctrl[i] > c.vctrl[i - 1]))
        throw std::runtime_error("ring band " + std::to_string(b) + " voltages not ascending");
    }
    if (c.vctrl.size() >= 3) shaped = true;
  }
  if (!shaped) throw std::runtime_error("no ring band has three or more points");
}

// ==========================================================================================
// Load and save
// ==========================================================================================
BlockParams BlockParams::parse(const std::string &text, const std::string &origin)
{
  std::map<std::string, std::string> entries;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string where = origin + ":" + std::to_string(number);
    size_t hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    line = trim_space(line);
    if (line.empty()) continue;
    size_t eq = line.find('=');
    if (eq == std::string::npos) throw std::runtime_error(where + ": no '=' in line");
    std::string key = trim_space(line.substr(0, eq));
    std::string val = trim_space(line.substr(eq + 1));
    if (key.empty() || val.empty()) throw std::runtime_error(where + ": empty name or value");
    if (!entries.emplace(key, val).second)
      throw std::runtime_error(where + ": '" + key + "' given twice");
  }

  BlockParams p;
  auto take = [&](const std::string &key) -> std::string {
    auto it = entries.find(key);
    if (it == entries.end()) throw std::runtime_error(origin + ": missing '" + key + "'");
    std::string v = it->second;
    entries.erase(it);
    return v;
  };
  auto scalar = [&](const std::string &key) { return to_number(take(key), origin + ": " + key); };

  p.source           = take("source");
  p.fref             = scalar("fref");
  p.vdd              = scalar("vdd");
  p.r_filter         = scalar("r_filter");
  p.c1               = scalar("c1");
  p.c2               = scalar("c2");
  p.r_pchg1          = scalar("r_pchg1");
  p.r_pchg2          = scalar("r_pchg2");
  p.vctrl_min        = scalar("vctrl_min");
  p.vctrl_max        = scalar("vctrl_max");
  p.pfd_reset_delay  = scalar("pfd_reset_delay");
  p.presc_latency    = scalar("presc_latency");
  p.mc_sample_cycles = scalar("mc_sample_cycles");
  double first       = scalar("presc_first");
  if (first != std::floor(first)) throw std::runtime_error(origin + ": presc_first not whole");
  p.presc_first = static_cast<int>(first);
  p.vcal[0]     = scalar("vcal_low");
  p.vcal[1]     = scalar("vcal_mid");
  p.vcal[2]     = scalar("vcal_high");
  for (int k = 0; k < 8; ++k) {
    p.i_up[k] = scalar(key_name("i_up", k, 1));
    p.i_dn[k] = scalar(key_name("i_dn", k, 1));
  }
  p.recovery_time = to_numbers(take("recovery_time"), origin + ": recovery_time");
  for (int c = 0; c < 2; ++c) {
    std::string up = key_name("recovery_up", 7 * c, 1), dn = key_name("recovery_dn", 7 * c, 1);
    p.recovery_up[c] = to_numbers(take(up), origin + ": " + up);
    p.recovery_dn[c] = to_numbers(take(dn), origin + ": " + dn);
  }
  for (int b = 0; b < 16; ++b) {
    std::string key = key_name("ring", b, 2);
    std::vector<double> v = to_numbers(take(key), origin + ": " + key);
    if (v.size() % 2 != 0) throw std::runtime_error(origin + ": " + key + " needs v f pairs");
    for (size_t i = 0; i < v.size(); i += 2) {
      p.ring[b].vctrl.push_back(v[i]);
      p.ring[b].freq.push_back(v[i + 1]);
    }
  }
  for (int k = 0;; ++k) {
    std::string key = key_name("vpre", k, 3);
    if (!entries.count(key)) break;
    p.vpre.push_back(scalar(key));
  }
  if (!entries.empty())
    throw std::runtime_error(origin + ": unknown entry '" + entries.begin()->first + "'");
  p.check();
  return p;
}

BlockParams BlockParams::load(const std::string &path)
{
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::stringstream text;
  text << in.rdbuf();
  return parse(text.str(), path);
}

std::string BlockParams::format() const
{
  std::ostringstream out;
  out.precision(9);
  auto line = [&](const std::string &key, double v) {
    out << key;
    for (size_t i = key.size(); i < 18; ++i) out << ' ';
    out << "= " << v << "\n";
  };
  out << "source            = " << source << "\n";
  line("fref", fref);
  line("vdd", vdd);
  line("r_filter", r_filter);
  line("c1", c1);
  line("c2", c2);
  line("r_pchg1", r_pchg1);
  line("r_pchg2", r_pchg2);
  line("vctrl_min", vctrl_min);
  line("vctrl_max", vctrl_max);
  line("pfd_reset_delay", pfd_reset_delay);
  line("presc_latency", presc_latency);
  line("presc_first", presc_first);
  line("mc_sample_cycles", mc_sample_cycles);
  line("vcal_low", vcal[0]);
  line("vcal_mid", vcal[1]);
  line("vcal_high", vcal[2]);
  for (int k = 0; k < 8; ++k) line(key_name("i_up", k, 1), i_up[k]);
  for (int k = 0; k < 8; ++k) line(key_name("i_dn", k, 1), i_dn[k]);
  auto list = [&](const std::string &key, const std::vector<double> &v) {
    out << key;
    for (size_t i = key.size(); i < 18; ++i) out << ' ';
    out << "=";
    for (double x : v) out << " " << x;
    out << "\n";
  };
  list("recovery_time", recovery_time);
  for (int c = 0; c < 2; ++c) {
    list(key_name("recovery_up", 7 * c, 1), recovery_up[c]);
    list(key_name("recovery_dn", 7 * c, 1), recovery_dn[c]);
  }
  for (int b = 0; b < 16; ++b) {
    out << key_name("ring", b, 2) << "           =";
    for (size_t i = 0; i < ring[b].vctrl.size(); ++i)
      out << " " << ring[b].vctrl[i] << " " << ring[b].freq[i];
    out << "\n";
  }
  for (size_t k = 0; k < vpre.size(); ++k) line(key_name("vpre", static_cast<int>(k), 3), vpre[k]);
  return out.str();
}

void BlockParams::save(const std::string &path) const
{
  std::ofstream out(path);
  if (!out) throw std::runtime_error("cannot write " + path);
  out << format();
  if (!out) throw std::runtime_error("write failed on " + path);
}

// ==========================================================================================
// Blend between two points
// ==========================================================================================
BlockParams BlockParams::blend(const BlockParams &a, const BlockParams &b, double w)
{
  if (a.vpre.size() != b.vpre.size())
    throw std::runtime_error("blended parameters differ in vpre codes");
  auto mix = [w](double x, double y) { return x + w * (y - x); };
  BlockParams p = a;
  p.source      = a.source + " to " + b.source;
  for (size_t k = 0; k < p.vcal.size(); ++k) p.vcal[k] = mix(a.vcal[k], b.vcal[k]);
  for (size_t k = 0; k < p.vpre.size(); ++k) p.vpre[k] = mix(a.vpre[k], b.vpre[k]);
  for (size_t k = 0; k < p.i_up.size(); ++k) {
    p.i_up[k] = mix(a.i_up[k], b.i_up[k]);
    p.i_dn[k] = mix(a.i_dn[k], b.i_dn[k]);
  }
  p.r_filter         = mix(a.r_filter, b.r_filter);
  p.c1               = mix(a.c1, b.c1);
  p.c2               = mix(a.c2, b.c2);
  p.r_pchg1          = mix(a.r_pchg1, b.r_pchg1);
  p.r_pchg2          = mix(a.r_pchg2, b.r_pchg2);
  p.vctrl_min        = mix(a.vctrl_min, b.vctrl_min);
  p.vctrl_max        = mix(a.vctrl_max, b.vctrl_max);
  p.pfd_reset_delay  = mix(a.pfd_reset_delay, b.pfd_reset_delay);
  p.presc_latency    = mix(a.presc_latency, b.presc_latency);
  p.mc_sample_cycles = mix(a.mc_sample_cycles, b.mc_sample_cycles);
  p.presc_first      = w < 0.5 ? a.presc_first : b.presc_first;
  bool same = a.recovery_time.size() == b.recovery_time.size();
  for (int c = 0; c < 2; ++c)
    same = same && a.recovery_up[c].size() == b.recovery_up[c].size() &&
           a.recovery_dn[c].size() == b.recovery_dn[c].size();
  if (same) {
    for (size_t k = 0; k < p.recovery_time.size(); ++k)
      p.recovery_time[k] = mix(a.recovery_time[k], b.recovery_time[k]);
    for (int c = 0; c < 2; ++c)
      for (size_t k = 0; k < p.recovery_up[c].size(); ++k) {
        p.recovery_up[c][k] = mix(a.recovery_up[c][k], b.recovery_up[c][k]);
        p.recovery_dn[c][k] = mix(a.recovery_dn[c][k], b.recovery_dn[c][k]);
      }
  } else if (w >= 0.5) {
    p.recovery_time = b.recovery_time;
    p.recovery_up   = b.recovery_up;
    p.recovery_dn   = b.recovery_dn;
  }
  return p;
}

}  // namespace pll
