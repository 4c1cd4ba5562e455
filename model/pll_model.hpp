// ------------------------------------------------------------------------------------------
// pll_model.hpp : event-driven loop model around the Verilated logic
// ------------------------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace pll {

// ==========================================================================================
// Block parameters
// ==========================================================================================
// Everything the block simulations measure at one corner and temperature. Voltages in V,
// currents in A, times in s, frequencies in Hz.
struct RingCurve {
  std::vector<double> vctrl;
  std::vector<double> freq;
};

// Cubic Hermite curves through each band's points, tangents from the parabola through each
// point and its neighbours, straight on past the ends. A band measured at one point takes
// the shape of the nearest band measured at three or more, scaled through its point.
class RingTable {
public:
  explicit RingTable(const std::array<RingCurve, 16> &ring);
  void eval(int band, double v, double *freq, double *slope) const;

private:
  RingTable(const std::array<RingCurve, 16> &ring, int band);

  struct Curve {
    std::vector<double> v, f, m;
  };
  std::array<Curve, 16> curves_;
};

struct BlockParams {
  std::string source;                     // corner and temperature the figures came from

  double fref = 0;
  double vdd  = 0;

  std::array<RingCurve, 16> ring;         // f(band, gate voltage), at least one point a band
  std::array<double, 3>     vcal{};       // low, mid and high calibration taps
  std::vector<double>       vpre;         // precharge tap voltage per vsel code
  std::array<double, 8>     i_up{};       // pump up current per trim code
  std::array<double, 8>     i_dn{};       // pump down current per trim code

  double r_filter  = 0;
  double c1        = 0;
  double c2        = 0;
  double r_pchg1   = 0;                   // precharge path resistance onto C1
  double r_pchg2   = 0;                   // precharge path resistance onto vctrl
  double vctrl_min = 0;                   // pump's output limits, where its current has
  double vctrl_max = 0;                   // fallen to half the mid-window value

  // Pump recovery after en_cp rises: segment starts since the enable, and the up and down
  // currents in each segment as shares of the settled ones, at trim codes 0 and 7. Codes
  // between take the shares linearly in code. The last segment's shares are 1. A table, not
  // a time constant, because the up current first falls and then rises; constant shares
  // within a segment keep the filter's exact solution between events.
  std::vector<double>                recovery_time;
  std::array<std::vector<double>, 2> recovery_up;
  std::array<std::vector<double>, 2> recovery_dn;

  double pfd_reset_delay   = 0;           // up and dn overlap at each comparison
  double presc_latency     = 0;           // ring edge to div rising edge
  int    presc_first       = 0;           // ring edges from the releasing h fall to the first div edge
  double mc_sample_cycles  = 0;           // ring cycles after div rises at which mc is taken

  double ring_freq(int band, double v) const;
  double ring_slope(int band, double v) const;
  double pump_current(int trim) const { return 0.5 * (i_up.at(trim) + i_dn.at(trim)); }
  double vpre_lsb() const;
  double recovery_share(bool up, int trim, size_t segment) const;

  // Strict plain-text form: one "name = value" a line, '#' comments. load throws
  // std::runtime_error on a missing, unknown, repeated or garbled entry.
  static BlockParams load(const std::string &path);
  static BlockParams parse(const std::string &text, const std::string &origin);
  std::string        format() const;
  void               save(const std::string &path) const;
  void               check() const;

  // Every measured parameter except the ring's curves at weight w from a (0) to b (1), fref
  // and vdd from a. The prescaler's release count, a whole number of ring edges, and
  // recovery tables of unequal lengths take the nearer end's.
  static BlockParams blend(const BlockParams &a, const BlockParams &b, double w);
};

// ==========================================================================================
// Prescaler release
// ==========================================================================================
// Ring edge that gives the first div edge after a release between ring edges last_edge and
// last_edge + 1, with the divide-by-2 started after ring edge clock_edge. The prescaler
// leaves reset only on a fall of h, and presc_first counts that fall's edge as the first.
int64_t first_div_edge(int64_t last_edge, int64_t clock_edge, int first);

// ==========================================================================================
// Logic outputs
// ==========================================================================================
struct LogicOutputs {
  unsigned band = 0, trim = 0, csel = 0, vsel = 0;
  bool mc = false, cal = false, pchg = false;
  bool en_bias = false, en_vco = false, en_buf = false, en_presc = false;
  bool presc_rst = true, en_cp = false, en_pfd = false, en_drv = false;
  bool lock = false, cal_fail = false;
};

// One record at every reference rising edge.
struct RefSample {
  double   time        = 0;
  double   ring_phase  = 0;     // ring cycles since start
  double   vctrl       = 0;
  double   ratio       = 0;     // programmed mean ratio of the div cycle in progress, 0 if held
  uint64_t div_cycles  = 0;     // div edges since the modulator left reset
  bool     released    = false; // divider running from a release
};

// ==========================================================================================
// Loop model
// ==========================================================================================
class PllModel {
public:
  explicit PllModel(const BlockParams &params);
  ~PllModel();
  PllModel(const PllModel &)            = delete;
  PllModel &operator=(const PllModel &) = delete;

  // register write, taken on the next ref_clk rising edge (one write an edge, in order)
  void write_reg(unsigned addr, unsigned data);
  void run_for(double seconds);

  double       time() const;
  double       vctrl() const;
  double       vc1() const;
  double       f_ring() const;
  double       ring_phase() const;
  bool         up() const;
  bool         dn() const;
  LogicOutputs outputs() const;
  uint64_t     ref_cycles() const;
  const BlockParams &params() const;

  // hooks for the logic bench
  void set_ring_scale(double scale);            // 0.98 is a ring 2 % slow
  void set_ring_drift(double scale_per_second); // scale moves linearly from now on
  void set_count_phase(double ring_cycles);     // ring phase against ref, before the ring starts
  void set_start_phase(double ring_cycles);     // ring phase added at each prescaler release
  void set_tap_error(double lsb);               // precharge tap offset in vpre LSBs

  // hooks for the comparison with the settling run
  void set_filter(double vctrl, double vc1);    // filter's two nodes, before the pump runs
  void set_ref_delay(double seconds);           // every later reference edge moves this late
  void set_release_delay(double seconds);       // first div edge this long after the release
  void set_div_hook(std::function<void(double)> hook);

  // From now the block parameters move linearly to `to` over `seconds`, as a temperature
  // ramp between two characterised points: the ring's curves continuously, everything else
  // at each reference edge. They stay at `to` after the ramp, and a model takes one ramp.
  void set_temperature_ramp(const BlockParams &to, double seconds);
  void set_ref_hook(std::function<void(const RefSample &)> hook);

  // Divider ending every cycle at the programmed mean ratio, for settling figures free of
  // the modulator's quantisation. modulator_error() reports an mc stream that strays more
  // than two ring cycles from the programmed fraction, in either divider.
  void set_ideal_divider(bool on);
  bool modulator_error() const;

private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

}  // namespace pll
