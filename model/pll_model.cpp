// ------------------------------------------------------------------------------------------
// pll_model.cpp : loop state, events and the Verilated logic
// ------------------------------------------------------------------------------------------
#include "pll_model.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <stdexcept>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace pll {

namespace {

const double kNever = std::numeric_limits<double>::infinity();

// Longest span of one Gauss-Legendre rule in the phase integral
const double kGaussSpan = 0.25e-9;

// vctrl this close to a pump limit counts as at it, V
const double kClampTol = 1e-9;

// Modulator constants of the register map
const double   kFracTop   = 11184811.0;
const double   kFracScale = 16777216.0;
const unsigned kHalfRamp  = 4800;

double phi1(double z)
{
  return std::fabs(z) < 1e-9 ? 1 + 0.5 * z : std::expm1(z) / z;
}

enum TimedKind { kDivRise, kDivFall, kMcSample };

struct Timed {
  double    t;
  TimedKind kind;
};

}  // namespace

// h rests high while the divide-by-2 is disabled and falls at its first ring edge, so h
// falls at every odd edge counted from the start. The release waits for the next of those.
int64_t first_div_edge(int64_t last_edge, int64_t clock_edge, int first)
{
  if (last_edge < clock_edge) throw std::runtime_error("prescaler released before its clock");
  int64_t fall = last_edge + 1;
  if ((fall - clock_edge) % 2 == 0) ++fall;
  return fall + first - 1;
}

// ==========================================================================================
// State
// ==========================================================================================
struct PllModel::Impl {
  BlockParams p;
  std::unique_ptr<RingTable> table;
  std::unique_ptr<VerilatedContext> ctx;
  std::unique_ptr<Vpll_ctrl>        dut;
  LogicOutputs out;

  double t = 0;

  // filter: vctrl (x2) and C1 (x1) at the anchor time t, constant sources since then
  double x2 = 0, x1 = 0;
  double pump_i = 0, pchg_v = 0;
  bool   pchg_on = false;
  double lam1 = 0, lam2 = 0;
  double p1y2 = 0, p1y1 = 0, p2y2 = 0, p2y1 = 0;

  // pump at an output limit: vctrl held at vlim, C1 relaxing to x1_end, the pump giving
  // the current that holds vctrl while that stays within its own
  int    clamp       = 0;              // +1 at the upper limit, -1 at the lower, 0 free
  bool   unclamp     = false;          // next anchor leaves the limit
  double vlim        = 0;
  double x1_end      = 0;              // C1's voltage and time constant while held
  double tau_held    = 0;
  double hold_offset = 0;              // holding current is hold_offset - x1 / R

  // ring
  double  phase       = 0;
  int64_t last_edge   = 0;
  bool    ring_on     = false;
  bool    gate_cal    = false;
  double  gate_vcal   = 0;
  double  scale0      = 1;
  double  drift       = 0;
  double  drift_t0    = 0;
  double  count_phase = 0;
  double  start_phase = 0;
  double  tap_error   = 0;
  double  release_delay = 0;

  // temperature ramp: parameters from ramp_from to ramp_to over [ramp_t0, ramp_t0 + ramp_len]
  bool        ramp_on  = false;
  BlockParams ramp_from, ramp_to;
  std::unique_ptr<RingTable> ramp_table;
  double      ramp_t0  = 0;
  double      ramp_len = 1;

  // pump recovery after its enable
  bool   cp_on       = false;
  double cp_on_time  = 0;
  size_t cp_segment  = 0;

  // reference and detector
  double   t_ref_next = 0;
  bool     ref_level  = false;
  uint64_t ref_edges  = 0;
  double   ref_delay  = 0;
  bool     up = false, dn = false;
  double   t_pfd_reset = kNever;

  // prescaler
  bool    clocking    = false;
  int64_t clock_edge  = 0;              // last ring edge before the divide-by-2 started
  bool    div_running = false;
  bool    cnt_level   = false;
  bool    div_level   = false;
  int64_t next_div    = 0;
  int64_t div_start   = 0;
  bool    ideal_div   = false;
  double  ideal_next  = 0;
  double  mc_sum      = 0;
  double  frac_sum    = 0;
  bool    mod_error   = false;
  std::vector<Timed> timed;

  // register writes and the programmed ratio
  std::deque<std::pair<unsigned, unsigned>> writes;
  bool     m_spread = true, m_int = false, m_int17 = false, m_bottom = false;
  unsigned m_step   = 291;
  uint64_t div_cycles = 0;
  bool     released   = false;

  std::function<void(const RefSample &)> hook;
  std::function<void(double)>            div_hook;

  // ----------------------------------------------------------------------------------------
  // filter
  // ----------------------------------------------------------------------------------------
  void anchor()
  {
    double r = p.r_filter, c1 = p.c1, c2 = p.c2;
    double g1 = pchg_on ? 1 / p.r_pchg1 : 0;
    double g2 = pchg_on ? 1 / p.r_pchg2 : 0;
    double a11 = -(1 / r + g2) / c2, a12 = 1 / (r * c2);
    double a21 = 1 / (r * c1),       a22 = -(1 / r + g1) / c1;
    double b2  = (pump_i + g2 * pchg_v) / c2;
    double b1  = g1 * pchg_v / c1;
    double tr = a11 + a22, det = a11 * a22 - a12 * a21;
    double disc = std::sqrt(std::max(0.25 * tr * tr - det, 0.0));
    lam1 = 0.5 * tr + disc;
    lam2 = 0.5 * tr - disc;
    double y2 = a11 * x2 + a12 * x1 + b2;
    double y1 = a21 * x2 + a22 * x1 + b1;
    p1y2 = ((a11 - lam2) * y2 + a12 * y1) / (lam1 - lam2);
    p1y1 = (a21 * y2 + (a22 - lam2) * y1) / (lam1 - lam2);
    p2y2 = y2 - p1y2;
    p2y1 = y1 - p1y1;

    // The pump holds vctrl at a limit while the current that takes is within its own,
    // which is y2 >= 0 at the upper limit and y2 <= 0 at the lower.
    int side = pump_i > 0 ? 1 : (pump_i < 0 ? -1 : 0);
    double lim = side > 0 ? p.vctrl_max : p.vctrl_min;
    clamp = 0;
    if (side != 0 && !unclamp && side * (x2 - lim) >= -kClampTol && side * y2 >= 0) {
      if (std::fabs(x2 - lim) <= kClampTol) x2 = lim;
      clamp       = side;
      vlim        = x2;
      tau_held    = c1 / (1 / r + g1);
      x1_end      = (vlim / r + g1 * pchg_v) * tau_held / c1;
      hold_offset = vlim / r + g2 * (vlim - pchg_v);
    }
    unclamp = false;
  }

  double v2_at(double tau) const
  {
    if (clamp) return vlim;
    return x2 + tau * (phi1(lam1 * tau) * p1y2 + phi1(lam2 * tau) * p2y2);
  }

  double v1_at(double tau) const
  {
    if (clamp) return x1_end + (x1 - x1_end) * std::exp(-tau / tau_held);
    return x1 + tau * (phi1(lam1 * tau) * p1y1 + phi1(lam2 * tau) * p2y1);
  }

  // Time within (0, horizon] at which the free vctrl reaches the limit the pump drives it
  // to, or at which the pump can no longer hold it there; kNever if neither comes.
  double limit_event(double horizon) const
  {
    if (horizon <= 0) return kNever;
    if (clamp) {
      // holding current, monotonic as C1 relaxes, reaching the pump's own
      double x1_at = (hold_offset - pump_i) * p.r_filter;
      double from  = x1 - x1_end, to = x1_at - x1_end;
      if (from == 0 || to / from <= 0 || to / from >= 1) return kNever;
      double tau = -tau_held * std::log(to / from);
      return tau <= horizon ? tau : kNever;
    }
    int side = pump_i > 0 ? 1 : (pump_i < 0 ? -1 : 0);
    if (side == 0) return kNever;
    double lim = side > 0 ? p.vctrl_max : p.vctrl_min;
    auto gap = [&](double tau) { return side * (v2_at(tau) - lim); };
    // vctrl is a constant and two exponentials, so it turns at most once
    std::vector<double> ends{0};
    if (p1y2 != 0 && lam1 != lam2) {
      double ratio = -p2y2 / p1y2;
      if (ratio > 0) {
        double tau = std::log(ratio) / (lam1 - lam2);
        if (tau > 0 && tau < horizon) ends.push_back(tau);
      }
    }
    ends.push_back(horizon);
    for (size_t k = 0; k + 1 < ends.size(); ++k) {
      double a = ends[k], b = ends[k + 1];
      if (!(gap(a) < 0) || gap(b) < 0) continue;
      for (int it = 0; it < 60 && b - a > 1e-16; ++it) {
        double c = 0.5 * (a + b);
        (gap(c) < 0 ? a : b) = c;
      }
      return b;
    }
    return kNever;
  }

  // ----------------------------------------------------------------------------------------
  // ring
  // ----------------------------------------------------------------------------------------
  double scale_at(double time) const { return scale0 + drift * (time - drift_t0); }

  double ramp_weight(double time) const
  {
    return std::min(1.0, std::max(0.0, (time - ramp_t0) / ramp_len));
  }

  double freq_at(double tau) const
  {
    if (!ring_on) return 0;
    double v = gate_cal ? gate_vcal : v2_at(tau);
    double f, m;
    table->eval(static_cast<int>(out.band), v, &f, &m);
    if (ramp_on) {
      double w = ramp_weight(t + tau), to;
      if (w > 0) {
        ramp_table->eval(static_cast<int>(out.band), v, &to, &m);
        f += w * (to - f);
      }
    }
    return scale_at(t + tau) * f;
  }

  double phase_gain(double dt) const
  {
    if (!ring_on || dt <= 0) return 0;
    if (gate_cal && drift == 0 && !ramp_on) return dt * freq_at(0);
    static const double xg = 0.5773502691896258;
    int    n = std::max(1, static_cast<int>(std::ceil(dt / kGaussSpan)));
    double h = dt / n, sum = 0;
    for (int i = 0; i < n; ++i) {
      double mid = (i + 0.5) * h;
      sum += freq_at(mid - 0.5 * h * xg) + freq_at(mid + 0.5 * h * xg);
    }
    return 0.5 * h * sum;
  }

  // time from now until the ring phase reaches target
  double time_to_phase(double target) const
  {
    double need = target - phase;
    double f0   = freq_at(0);
    if (f0 <= 0) return kNever;
    double dt = need / f0;
    for (int it = 0; it < 12; ++it) {
      double err = need - phase_gain(dt);
      if (std::fabs(err) < 1e-8) break;
      double f = freq_at(dt);
      if (f <= 0) return kNever;
      dt += err / f;
    }
    return std::max(dt, 0.0);
  }

  // known_phase skips the integral when the event time was solved for that phase
  void advance(double t_new, double known_phase = NAN)
  {
    double dt = t_new - t;
    if (dt > 0) {
      phase = std::isnan(known_phase) ? phase + phase_gain(dt) : known_phase;
      double n2 = v2_at(dt), n1 = v1_at(dt);
      x2 = n2;
      x1 = n1;
    }
    t = t_new;
    anchor();
  }

  // ----------------------------------------------------------------------------------------
  // programmed ratio
  // ----------------------------------------------------------------------------------------
  double programmed_ratio(uint64_t n) const
  {
    if (m_int) return m_int17 ? 17.0 : 16.0;
    double frac = kFracTop;
    if (m_bottom) {
      frac -= double(kHalfRamp) * m_step;
    } else if (m_spread) {
      uint64_t m   = n % (2 * kHalfRamp);
      uint64_t tri = m <= kHalfRamp ? m : 2 * kHalfRamp - m;
      frac -= double(tri) * m_step;
    }
    return 16.0 + frac / kFracScale;
  }

  void mirror_write(unsigned addr, unsigned data)
  {
    if (addr == 0) {
      m_spread = data & 2;
      m_int    = data & 8;
      m_int17  = data & 16;
      m_bottom = data & 32;
    } else if (addr == 3) {
      m_step = (m_step & 0x300u) | (data & 0xffu);
    } else if (addr == 4) {
      m_step = (m_step & 0xffu) | ((data & 3u) << 8);
    }
  }

  // ----------------------------------------------------------------------------------------
  // logic
  // ----------------------------------------------------------------------------------------
  void eval_logic()
  {
    dut->eval();
    apply_outputs();
  }

  void cancel_divider()
  {
    timed.clear();
    div_running = false;
    if (div_level) {
      div_level    = false;
      dut->div_clk = 0;
      dut->eval();
    }
  }

  void apply_outputs()
  {
    LogicOutputs o;
    o.band      = dut->band;
    o.trim      = dut->trim;
    o.mc        = dut->mc;
    o.cal       = dut->cal;
    o.csel      = dut->csel;
    o.pchg      = dut->pchg;
    o.vsel      = dut->vsel;
    o.en_bias   = dut->en_bias;
    o.en_vco    = dut->en_vco;
    o.en_buf    = dut->en_buf;
    o.en_presc  = dut->en_presc;
    o.presc_rst = dut->presc_rst;
    o.en_cp     = dut->en_cp;
    o.en_pfd    = dut->en_pfd;
    o.en_drv    = dut->en_drv;
    o.lock      = dut->lock;
    o.cal_fail  = dut->cal_fail;
    out = o;

    // ring start sets its phase against the reference
    if (o.en_vco && !ring_on) {
      phase     = std::ceil(phase) + count_phase;
      last_edge = static_cast<int64_t>(std::floor(phase));
    }
    ring_on   = o.en_vco;
    gate_cal  = o.cal;
    gate_vcal = o.en_bias ? p.vcal.at(std::min<unsigned>(o.csel, 2)) : 0.0;

    // prescaler clock and release
    bool clock_now = o.en_vco && o.en_buf && o.en_presc;
    if (clock_now && !clocking) {
      last_edge  = static_cast<int64_t>(std::floor(phase));
      clock_edge = last_edge;
    }
    clocking  = clock_now;
    bool run  = clocking && !o.presc_rst;
    if (run && !div_running) {
      phase      += start_phase;
      last_edge   = static_cast<int64_t>(std::floor(phase));
      next_div    = first_div_edge(last_edge, clock_edge, p.presc_first);
      if (release_delay > 0) {
        // The ring phase moves on by less than a cycle, so that the ring edge that gives the
        // first div edge comes release_delay less the prescaler's latency from now.
        double lead = release_delay - p.presc_latency;
        double f    = freq_at(0);
        if (!(lead > 0) || !(f > 0)) throw std::runtime_error("release delay shorter than the prescaler's latency");
        double target = phase + f * lead;
        next_div      = static_cast<int64_t>(std::ceil(target));
        phase        += static_cast<double>(next_div) - target;
        last_edge     = static_cast<int64_t>(std::floor(phase));
      }
      ideal_next  = static_cast<double>(next_div);
      div_running = true;
      div_cycles  = 0;
      released    = true;
      mc_sum = frac_sum = 0;
    } else if (!run && div_running) {
      cancel_divider();
      released = false;
    }

    if (!o.en_pfd) {
      up = dn     = false;
      t_pfd_reset = kNever;
    }

    // filter sources, the pump's currents ramping over its recovery from the enable
    bool pump_on = o.en_cp && o.en_bias;
    if (pump_on && !cp_on) {
      cp_on_time = t;
      cp_segment = 0;
    }
    cp_on = pump_on;
    double i = 0;
    if (pump_on) {
      int k = static_cast<int>(o.trim);
      if (up) i += p.i_up.at(o.trim) * p.recovery_share(true, k, cp_segment);
      if (dn) i -= p.i_dn.at(o.trim) * p.recovery_share(false, k, cp_segment);
    }
    pump_i  = i;
    pchg_on = o.pchg;
    if (o.en_bias) {
      if (o.vsel >= p.vpre.size()) throw std::runtime_error("vsel code beyond the vpre table");
      pchg_v = p.vpre[o.vsel] + tap_error * p.vpre_lsb();
    } else {
      pchg_v = 0;
    }
    anchor();
  }

  void detector_edge(bool is_ref, bool enabled)
  {
    if (!enabled) return;
    if (is_ref) up = true;
    else        dn = true;
    if (up && dn && t_pfd_reset == kNever) t_pfd_reset = t + p.pfd_reset_delay;
  }

  // ----------------------------------------------------------------------------------------
  // events
  // ----------------------------------------------------------------------------------------
  void ref_edge()
  {
    ref_level = !ref_level;
    if (ref_level) {
      if (ramp_on) {
        double fref = p.fref;
        p           = BlockParams::blend(ramp_from, ramp_to, ramp_weight(t));
        p.fref      = fref;
      }
      bool pfd_was = out.en_pfd;
      if (!writes.empty()) {
        dut->reg_we    = 1;
        dut->reg_addr  = writes.front().first;
        dut->reg_wdata = writes.front().second;
        mirror_write(writes.front().first, writes.front().second);
        writes.pop_front();
      } else {
        dut->reg_we = 0;
      }
      dut->ref_clk = 1;
      detector_edge(true, pfd_was);
      eval_logic();
      dut->reg_we = 0;
      ++ref_edges;
      t_ref_next = ref_edges / p.fref + 0.5 / p.fref + ref_delay;
      if (hook) {
        RefSample s;
        s.time       = t;
        s.ring_phase = phase;
        s.vctrl      = x2;
        s.released   = released;
        s.div_cycles = div_cycles;
        s.ratio      = released ? programmed_ratio(div_cycles) : 0.0;
        hook(s);
      }
    } else {
      dut->ref_clk = 0;
      eval_logic();
      t_ref_next = (ref_edges + 1) / p.fref + ref_delay;
    }
  }

  void ring_edge()
  {
    phase     = static_cast<double>(last_edge + 1);
    last_edge = last_edge + 1;
    double f  = std::max(freq_at(0), 1e6);
    if (div_running && !ideal_div && last_edge == next_div) {
      div_start = last_edge;
      next_div  = last_edge + 16;
      schedule_div(f);
    }
    cnt_level    = !cnt_level;
    dut->cnt_clk = cnt_level;
    eval_logic();
  }

  void schedule_div(double f)
  {
    timed.push_back({t + p.presc_latency, kDivRise});
    timed.push_back({t + p.presc_latency + p.mc_sample_cycles / f, kMcSample});
    timed.push_back({t + p.presc_latency + 8 / f, kDivFall});
  }

  // The ideal divider ends each cycle at the programmed mean ratio, with no quantisation.
  // The logic's mc must still add up to the programmed fraction.
  void ideal_div_edge()
  {
    phase = ideal_next;
    double f = std::max(freq_at(0), 1e6);
    ideal_next += programmed_ratio(div_cycles);
    schedule_div(f);
  }

  void timed_event(TimedKind kind)
  {
    if (kind == kDivRise) {
      bool pfd_was = out.en_pfd;
      div_level    = true;
      dut->div_clk = 1;
      ++div_cycles;
      if (div_hook) div_hook(t);
      detector_edge(false, pfd_was);
      eval_logic();
    } else if (kind == kDivFall) {
      div_level    = false;
      dut->div_clk = 0;
      eval_logic();
    } else {
      next_div = div_start + 16 + (out.mc ? 1 : 0);
      mc_sum += out.mc ? 1 : 0;
      frac_sum += programmed_ratio(div_cycles - 1) - 16;
      if (std::fabs(mc_sum - frac_sum) > 2) mod_error = true;
    }
  }

  void run_until(double t_end)
  {
    enum { kEnd, kRef, kReset, kTimed, kRing, kIdealDiv, kRecovery, kLimit } kind;
    for (;;) {
      double tn = t_end, target = NAN;
      kind      = kEnd;
      if (t_ref_next < tn) { tn = t_ref_next; kind = kRef; }
      if (t_pfd_reset < tn) { tn = t_pfd_reset; kind = kReset; }
      size_t ti = 0;
      for (size_t i = 0; i < timed.size(); ++i) {
        if (timed[i].t < tn) { tn = timed[i].t; kind = kTimed; ti = i; }
      }
      if (clocking && ring_on) {
        double te = t + time_to_phase(static_cast<double>(last_edge + 1));
        if (te < tn) {
          tn     = te;
          kind   = kRing;
          target = static_cast<double>(last_edge + 1);
        }
        if (ideal_div && div_running && ideal_next < static_cast<double>(last_edge + 2)) {
          double td = t + time_to_phase(ideal_next);
          if (td < tn) {
            tn     = td;
            kind   = kIdealDiv;
            target = ideal_next;
          }
        }
      }
      if (cp_on && cp_segment + 1 < p.recovery_time.size()) {
        double tr = cp_on_time + p.recovery_time[cp_segment + 1];
        if (tr < tn) {
          tn     = std::max(tr, t);
          kind   = kRecovery;
          target = NAN;
        }
      }
      double tl = limit_event(tn - t);
      if (tl != kNever && t + tl < tn) {
        tn     = t + tl;
        kind   = kLimit;
        target = NAN;
      }
      int held = clamp;
      advance(tn, target);
      switch (kind) {
        case kEnd:   return;
        case kLimit:
          if (held) {
            unclamp = true;
            anchor();
          }
          break;
        case kRef:   ref_edge(); break;
        case kReset:
          up = dn     = false;
          t_pfd_reset = kNever;
          apply_outputs();
          break;
        case kTimed: {
          TimedKind k = timed[ti].kind;
          timed.erase(timed.begin() + static_cast<long>(ti));
          timed_event(k);
          break;
        }
        case kRing:  ring_edge(); break;
        case kRecovery:
          ++cp_segment;
          apply_outputs();
          break;
        case kIdealDiv: ideal_div_edge(); break;
      }
    }
  }
};

// ==========================================================================================
// Public interface
// ==========================================================================================
PllModel::PllModel(const BlockParams &params) : impl_(new Impl)
{
  params.check();
  Impl &m = *impl_;
  m.p     = params;
  m.table.reset(new RingTable(m.p.ring));
  m.ctx.reset(new VerilatedContext);
  m.dut.reset(new Vpll_ctrl(m.ctx.get()));

  // reset with clocks low, released before the first reference edge
  m.dut->rst_n   = 0;
  m.dut->ref_clk = 0;
  m.dut->div_clk = 0;
  m.dut->cnt_clk = 0;
  m.dut->reg_we  = 0;
  m.dut->eval();
  m.dut->rst_n = 1;
  m.eval_logic();
  m.t_ref_next = 1 / m.p.fref;
  m.anchor();
}

PllModel::~PllModel() { impl_->dut->final(); }

void PllModel::write_reg(unsigned addr, unsigned data)
{
  impl_->writes.emplace_back(addr & 0xfu, data & 0xffu);
}

void PllModel::run_for(double seconds)
{
  if (!(seconds >= 0)) throw std::invalid_argument("run_for needs a positive time");
  impl_->run_until(impl_->t + seconds);
}

double PllModel::time() const { return impl_->t; }
double PllModel::vctrl() const { return impl_->x2; }
double PllModel::vc1() const { return impl_->x1; }
double PllModel::f_ring() const { return impl_->freq_at(0); }
double PllModel::ring_phase() const { return impl_->phase; }
bool PllModel::up() const { return impl_->up; }
bool PllModel::dn() const { return impl_->dn; }
LogicOutputs PllModel::outputs() const { return impl_->out; }
uint64_t PllModel::ref_cycles() const { return impl_->ref_edges; }
const BlockParams &PllModel::params() const { return impl_->p; }

void PllModel::set_ring_scale(double scale)
{
  impl_->scale0   = scale;
  impl_->drift_t0 = impl_->t;
}

void PllModel::set_ring_drift(double scale_per_second)
{
  impl_->scale0   = impl_->scale_at(impl_->t);
  impl_->drift_t0 = impl_->t;
  impl_->drift    = scale_per_second;
}

void PllModel::set_temperature_ramp(const BlockParams &to, double seconds)
{
  to.check();
  if (!(seconds > 0)) throw std::invalid_argument("a temperature ramp needs a positive time");
  Impl &m = *impl_;
  if (m.ramp_on) throw std::logic_error("one temperature ramp a model");
  m.ramp_from = m.p;
  m.ramp_to   = to;
  m.ramp_table.reset(new RingTable(to.ring));
  m.ramp_t0   = m.t;
  m.ramp_len  = seconds;
  m.ramp_on   = true;
  BlockParams::blend(m.ramp_from, m.ramp_to, 0);
}

void PllModel::set_count_phase(double ring_cycles) { impl_->count_phase = ring_cycles; }
void PllModel::set_start_phase(double ring_cycles) { impl_->start_phase = ring_cycles; }

void PllModel::set_ideal_divider(bool on) { impl_->ideal_div = on; }
bool PllModel::modulator_error() const { return impl_->mod_error; }

void PllModel::set_tap_error(double lsb)
{
  impl_->tap_error = lsb;
  impl_->apply_outputs();
}

void PllModel::set_filter(double vctrl, double vc1)
{
  impl_->x2 = vctrl;
  impl_->x1 = vc1;
  impl_->anchor();
}

// A falling edge already due keeps its time, so only the rising edges that follow move.
void PllModel::set_ref_delay(double seconds)
{
  Impl &m     = *impl_;
  m.ref_delay = seconds;
  if (!m.ref_level) m.t_ref_next = (m.ref_edges + 1) / m.p.fref + seconds;
  if (m.t_ref_next < m.t) throw std::invalid_argument("reference delay moves an edge into the past");
}

void PllModel::set_release_delay(double seconds) { impl_->release_delay = seconds; }

void PllModel::set_div_hook(std::function<void(double)> hook) { impl_->div_hook = std::move(hook); }

void PllModel::set_ref_hook(std::function<void(const RefSample &)> hook)
{
  impl_->hook = std::move(hook);
}

}  // namespace pll
