// ------------------------------------------------------------------------------------------
// params_builder.cpp : block parameters from the block decks' figures
// ------------------------------------------------------------------------------------------
#include "params_builder.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace pll {

namespace {

// Precharge residuals below this are the solver's, not the switches', V
const double kResidualFloor = 0.5e-3;

// vpre taps, and the largest miss of the bits' sum at the checked codes in LSBs
const int    kVselCodes = 128;
const double kTapCheck  = 0.5;

// The second prescaler run must give 17 and then 16 periods, within this many periods
const double kModulusSlack = 0.2;

// The pump's last recovery pair must lie this near its settled currents
const double kRecoveredSlack = 0.03;

// The limit decks' mid-window level
const double kLimitMid = 0.35;

// Both prescaler runs must put the first div edge within this many periods of each other
const double kEdgeSlack = 0.05;

double number(const std::string &word, const std::string &where)
{
  errno      = 0;
  char  *end = nullptr;
  double v   = std::strtod(word.c_str(), &end);
  if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
    throw std::runtime_error(where + ": bad number '" + word + "'");
  return v;
}

int code(double v, int lo, int hi, const std::string &where)
{
  if (v != std::floor(v) || v < lo || v > hi) throw std::runtime_error(where + ": bad code");
  return static_cast<int>(v);
}

}  // namespace

double precharge_tau(double step, double residual, double time)
{
  double left = std::fabs(residual);
  if (!(std::fabs(step) > 0) || !(left > 0) || !(left < std::fabs(step)) || !(time > 0))
    throw std::runtime_error("precharge residual outside its step");
  return time / std::log(std::fabs(step) / left);
}

PrechargeFit precharge_fit(const std::vector<std::vector<double>> &rows, double r, double c1,
                           double c2, double floor)
{
  std::vector<std::vector<double>> kept;
  for (const auto &row : rows) {
    if (row.size() != 3) throw std::runtime_error("precharge row of the wrong length");
    if (std::fabs(row[1]) > floor && std::fabs(row[2]) > floor) kept.push_back(row);
  }
  if (kept.size() < 2) throw std::runtime_error("fewer than two precharge residuals above the floor");
  std::sort(kept.begin(), kept.end());
  const auto &a = kept[kept.size() - 2], &b = kept.back();
  for (const auto &row : kept)
    if (row[1] * a[2] <= 0 || row[2] * a[2] <= 0)
      throw std::runtime_error("precharge residuals change sign");
  if (!(b[0] > a[0])) throw std::runtime_error("precharge residuals at one time only");

  PrechargeFit fit;
  fit.tau   = precharge_tau(a[2], b[2], b[0] - a[0]);
  fit.share = b[1] / b[2];
  double g1 = c1 / fit.tau - (1 - fit.share) / r;
  double g2 = (1 - fit.share) / (r * fit.share) + c2 / fit.tau;
  if (!(g1 > 0) || !(g2 > 0) || !std::isfinite(g1) || !std::isfinite(g2))
    throw std::runtime_error("precharge fit gave a switch that is not positive");
  fit.r_pchg1 = 1 / g1;
  fit.r_pchg2 = 1 / g2;
  return fit;
}

PumpFit pump_fit(const double q[3], const double wu[3], const double wd[3])
{
  PumpFit fit = pump_solve(q, wu, wd);
  if (!(fit.i_up > 0) || !(fit.i_dn > 0))
    throw std::runtime_error("pump fit gave a current that is not positive");
  return fit;
}

PumpFit pump_solve(const double q[3], const double wu[3], const double wd[3])
{
  // q = i_up wu - i_dn wd + q0, three cycles, Cramer's rule
  double a[3][3], det = 0;
  for (int i = 0; i < 3; ++i) {
    a[i][0] = wu[i];
    a[i][1] = -wd[i];
    a[i][2] = 1;
  }
  auto det3 = [](double m[3][3]) {
    return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) -
           m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) +
           m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
  };
  det = det3(a);
  double scale = std::fabs(wu[0] * wd[1]) + std::fabs(wu[1] * wd[0]);
  if (!std::isfinite(det) || std::fabs(det) < 1e-3 * scale * 1e-10)
    throw std::runtime_error("pump pulse widths do not separate up from down");
  double x[3];
  for (int c = 0; c < 3; ++c) {
    double m[3][3];
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) m[i][j] = j == c ? q[i] : a[i][j];
    x[c] = det3(m) / det;
  }
  PumpFit fit;
  fit.i_up   = x[0];
  fit.i_dn   = x[1];
  fit.charge = x[2];
  return fit;
}

double pump_limit(const std::vector<double> &v, const std::vector<double> &i, double mid, bool up)
{
  if (v.size() != i.size() || v.size() < 2) throw std::runtime_error("pump limit needs levels");
  size_t m = v.size();
  for (size_t k = 0; k < v.size(); ++k) {
    if (k > 0 && !(v[k] > v[k - 1])) throw std::runtime_error("pump limit levels not ascending");
    if (v[k] == mid) m = k;
  }
  if (m == v.size()) throw std::runtime_error("pump limit levels lack the mid-window level");
  if (!(i[m] > 0)) throw std::runtime_error("pump current at mid-window not positive");
  double half = 0.5 * i[m];
  int    step = up ? 1 : -1;
  for (long k = static_cast<long>(m) + step; k >= 0 && k < static_cast<long>(v.size()); k += step) {
    size_t a = static_cast<size_t>(k - step), b = static_cast<size_t>(k);
    if (i[b] < half) return v[a] + (v[b] - v[a]) * (i[a] - half) / (i[a] - i[b]);
  }
  throw std::runtime_error(std::string("pump current never falls to half ") +
                           (up ? "above" : "below") + " mid-window");
}

PrescalerFit prescaler_fit(double first_clk, double period, double d1)
{
  if (!(period > 0) || !(d1 > first_clk))
    throw std::runtime_error("prescaler edges out of order");
  PrescalerFit fit;
  int n       = static_cast<int>(std::floor((d1 - first_clk) / period));
  fit.first   = n + 1;
  fit.latency = d1 - (first_clk + n * period);
  return fit;
}

// ==========================================================================================
// Builder
// ==========================================================================================
BlockParams build_params(const std::string &text, const std::string &source, double fref,
                         double vdd)
{
  std::map<std::string, std::vector<std::vector<double>>> rows;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream words(line);
    std::string key, w;
    if (!(words >> key)) continue;
    std::vector<double> vals;
    while (words >> w) vals.push_back(number(w, "line " + std::to_string(n)));
    rows[key].push_back(vals);
  }
  auto table = [&](const std::string &key, size_t width) -> std::vector<std::vector<double>> & {
    auto it = rows.find(key);
    if (it == rows.end()) throw std::runtime_error("no '" + key + "' figures");
    for (const auto &r : it->second)
      if (r.size() != width) throw std::runtime_error("'" + key + "' row of the wrong length");
    return it->second;
  };
  auto single = [&](const std::string &key, size_t width) -> std::vector<double> {
    auto &t = table(key, width);
    if (t.size() != 1) throw std::runtime_error("'" + key + "' given more than once");
    return t[0];
  };

  BlockParams p;
  p.source = source;
  p.fref   = fref;
  p.vdd    = vdd;

  // precharge taps from code 0 and the single bits, checked at two codes of two bits each
  std::map<int, double> tap;
  for (const auto &r : table("vpre_code", 2)) {
    int k = code(r[0], 0, kVselCodes - 1, "vpre_code");
    if (!tap.emplace(k, r[1]).second) throw std::runtime_error("vpre code given twice");
  }
  for (int k : {0, 1, 2, 4, 8, 16, 32, 64, 3, 96})
    if (!tap.count(k)) throw std::runtime_error("vpre code " + std::to_string(k) + " missing");
  p.vpre.assign(kVselCodes, tap[0]);
  for (int k = 0; k < kVselCodes; ++k)
    for (int bit = 0; bit < 7; ++bit)
      if (k & (1 << bit)) p.vpre[k] += tap[1 << bit] - tap[0];
  double lsb = (p.vpre[127] - tap[0]) / 127;
  for (int k : {3, 96})
    if (!(std::fabs(p.vpre[k] - tap[k]) <= kTapCheck * std::fabs(lsb)))
      throw std::runtime_error("vpre bits do not add at code " + std::to_string(k));
  std::set<int> seen;
  auto &vcal = table("vcal", 2);
  if (vcal.size() != 3) throw std::runtime_error("vcal needs the low, mid and high taps");
  for (const auto &r : vcal) {
    int k = code(r[0], 0, 2, "vcal");
    if (!seen.insert(k).second) throw std::runtime_error("vcal tap given twice");
    p.vcal[k] = r[1];
  }
  single("vcal_res", 1);

  // filter and precharge
  std::vector<double> f = single("filter", 3);
  p.r_filter = f[0];
  p.c2       = f[2];
  p.c1       = f[1] - f[2];
  PrechargeFit pre = precharge_fit(table("pchg_residual", 3), p.r_filter, p.c1, p.c2,
                                   kResidualFloor);
  p.r_pchg1 = pre.r_pchg1;
  p.r_pchg2 = pre.r_pchg2;

  // detector and pump
  std::map<int, std::vector<std::vector<double>>> pulses;
  for (const auto &r : table("pulse", 5)) pulses[code(r[0], 0, 7, "pulse")].push_back(r);
  double width = 0;
  int    equal = 0;
  for (int k = 0; k < 8; ++k) {
    if (pulses[k].size() != 3) throw std::runtime_error("pump code needs three pulse cycles");
    double q[3], wu[3], wd[3];
    for (int i = 0; i < 3; ++i) {
      q[i]  = pulses[k][i][2];
      wu[i] = pulses[k][i][3];
      wd[i] = pulses[k][i][4];
    }
    PumpFit fit = pump_fit(q, wu, wd);
    p.i_up[k]   = fit.i_up;
    p.i_dn[k]   = fit.i_dn;
    for (int i = 0; i < 3; ++i)
      if (std::fabs(wu[i] - wd[i]) < 0.1 * (wu[i] + wd[i])) {
        width += 0.5 * (wu[i] + wd[i]);
        ++equal;
      }
  }
  if (equal == 0) throw std::runtime_error("no pulse cycle with ref and div together");
  p.pfd_reset_delay = width / equal;

  // Recovery after the enable: each pair's up and down currents, with the settled fixed
  // charge, as shares of the settled currents, a segment a pair from halfway to the
  // previous pair's centre. The pump must have recovered by the last pair.
  std::vector<double> centres[2];
  for (int c = 0; c < 2; ++c) {
    int code_c = 7 * c;
    std::vector<std::vector<double>> settled;
    for (const auto &r : table("recovery_settled", 5))
      if (r[0] == code_c) settled.push_back(r);
    std::sort(settled.begin(), settled.end(),
              [](const std::vector<double> &a, const std::vector<double> &b) { return a[1] < b[1]; });
    if (settled.size() != 3 || settled[0][1] != 2 || settled[1][1] != 3 || settled[2][1] != 4)
      throw std::runtime_error("pump recovery needs settled cycles 2, 3 and 4 once each");
    double q[3], wu[3], wd[3];
    for (int k = 0; k < 3; ++k) {
      q[k]  = settled[k][2];
      wu[k] = settled[k][3];
      wd[k] = settled[k][4];
    }
    PumpFit s = pump_fit(q, wu, wd);
    std::vector<std::vector<double>> pairs;
    for (const auto &r : table("recovery_pair", 6))
      if (r[0] == code_c) pairs.push_back(r);
    std::sort(pairs.begin(), pairs.end());
    if (pairs.size() < 4 || pairs.size() % 2 != 0)
      throw std::runtime_error("pump recovery needs whole pairs of cycles");
    p.recovery_up[c].clear();
    p.recovery_dn[c].clear();
    for (size_t k = 0; k < pairs.size(); k += 2) {
      const auto &a = pairs[k], &b = pairs[k + 1];
      if (a[2] != 2 || b[2] != 3 || !(b[1] > a[1]))
        throw std::runtime_error("pump recovery pair out of order");
      double det = -a[4] * b[5] + b[4] * a[5];
      if (!(std::fabs(det) > 0)) throw std::runtime_error("pump recovery pair widths degenerate");
      double qa = a[3] - s.charge, qb = b[3] - s.charge;
      double iu = (-qa * b[5] + qb * a[5]) / det;
      double id = (a[4] * qb - b[4] * qa) / det;
      p.recovery_up[c].push_back(iu / s.i_up);
      p.recovery_dn[c].push_back(id / s.i_dn);
      centres[c].push_back(b[1]);
    }
    if (std::fabs(p.recovery_up[c].back() - 1) > kRecoveredSlack ||
        std::fabs(p.recovery_dn[c].back() - 1) > kRecoveredSlack)
      throw std::runtime_error("pump not recovered by the last pair of its recovery deck");
    p.recovery_up[c].push_back(1);
    p.recovery_dn[c].push_back(1);
  }
  // The shorter deck's pairs must be the first of the longer's, and it is settled past them.
  int longer = centres[1].size() > centres[0].size() ? 1 : 0;
  const std::vector<double> &grid = centres[longer];
  if (!std::equal(centres[1 - longer].begin(), centres[1 - longer].end(), grid.begin()))
    throw std::runtime_error("pump recovery decks' pairs differ");
  for (auto *shares : {&p.recovery_up[1 - longer], &p.recovery_dn[1 - longer]})
    shares->resize(grid.size() + 1, 1.0);
  p.recovery_time.assign(1, 0.0);
  for (size_t k = 1; k < grid.size(); ++k)
    p.recovery_time.push_back(0.5 * (grid[k - 1] + grid[k]));
  p.recovery_time.push_back(grid.back() + (grid.back() - p.recovery_time.back()));

  // output limits, up current from the up deck and down current from the down deck
  for (bool up : {true, false}) {
    std::map<double, std::vector<std::vector<double>>> levels;
    for (const auto &r : table(up ? "limit_up" : "limit_down", 5)) levels[r[0]].push_back(r);
    std::vector<double> v, i;
    for (auto &l : levels) {
      std::sort(l.second.begin(), l.second.end(),
                [](const std::vector<double> &a, const std::vector<double> &b) { return a[1] < b[1]; });
      if (l.second.size() != 3 || l.second[0][1] != 2 || l.second[1][1] != 3 || l.second[2][1] != 4)
        throw std::runtime_error("pump limit level needs cycles 2, 3 and 4 once each");
      double q[3], wu[3], wd[3];
      for (int k = 0; k < 3; ++k) {
        q[k]  = l.second[k][2];
        wu[k] = l.second[k][3];
        wd[k] = l.second[k][4];
      }
      PumpFit fit = pump_solve(q, wu, wd);
      v.push_back(l.first);
      i.push_back(up ? fit.i_up : fit.i_dn);
    }
    (up ? p.vctrl_max : p.vctrl_min) = pump_limit(v, i, kLimitMid, up);
  }

  // prescaler
  std::vector<double> r1 = single("presc_run1", 4);
  PrescalerFit fit       = prescaler_fit(r1[1], r1[2], r1[3]);
  p.presc_first          = fit.first;
  p.presc_latency        = fit.latency;
  std::vector<double> r2 = single("presc_run2", 4);

  // The second run repeats the first until mc rises, so its first div edge is the first's.
  if (std::fabs(r2[1] - r1[3]) > kEdgeSlack * r1[2])
    throw std::runtime_error("prescaler runs disagree on the first div edge");
  double c1 = (r2[2] - r2[1]) / r1[2], c2 = (r2[3] - r2[2]) / r1[2];
  if (std::fabs(c1 - 17) > kModulusSlack || std::fabs(c2 - 16) > kModulusSlack)
    throw std::runtime_error("prescaler gave " + std::to_string(c1) + " and " +
                             std::to_string(c2) + " periods, not 17 and 16, for mc high then low");
  p.mc_sample_cycles = r2[0];

  // ring: a band with a curve keeps its curve only
  std::map<int, std::vector<std::pair<double, double>>> mid, curve;
  for (const auto &r : table("ring", 3)) mid[code(r[0], 0, 15, "ring")].push_back({r[1], r[2]});
  if (rows.count("curve"))
    for (const auto &r : table("curve", 3))
      curve[code(r[0], 0, 15, "curve")].push_back({r[1], r[2]});
  for (int b = 0; b < 16; ++b) {
    std::vector<std::pair<double, double>> v = curve.count(b) ? curve[b] : mid[b];
    if (v.empty()) throw std::runtime_error("ring band " + std::to_string(b) + " missing");
    if (!curve.count(b) && v.size() != 1)
      throw std::runtime_error("ring band " + std::to_string(b) + " given twice");
    std::sort(v.begin(), v.end());
    for (size_t i = 1; i < v.size(); ++i)
      if (!(v[i].second > v[i - 1].second))
        throw std::runtime_error("ring band " + std::to_string(b) + " does not rise with vctrl");
    for (const auto &x : v) {
      p.ring[b].vctrl.push_back(x.first);
      p.ring[b].freq.push_back(x.second);
    }
  }
  p.check();
  return p;
}

}  // namespace pll
