// ------------------------------------------------------------------------------------------
// trace_measure.hpp : lock and step figures from loop traces
// ------------------------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace pll {

// A failure of the input or the measurement. No figure is printed after one.
struct MeasError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

using Figures = std::vector<std::pair<std::string, double>>;

// ==========================================================================================
// Traces
// ==========================================================================================
// ngspice's wrdata output, each vector a pair of columns (time, value), or with
// wr_singlescale one time column and the values. A first line starting with 'time' is
// skipped.
struct Trace {
  std::vector<double>              t;
  std::vector<std::vector<double>> v;  // one row a vector
};

Trace read_trace(const std::string &file, size_t vectors);

// Rising crossings of vdd/2, linearly interpolated
std::vector<double> rising_edges(const Trace &tr, size_t k, double vdd);
double value_at(const Trace &tr, size_t k, double t);

// Reference edges with the ring's phase at each, in ring cycles, and the div edges, from
// either side of a comparison. An edge list names each edge on its own line:
//   ref TIME PHASE
//   div TIME
//   end TIME        (the time the run reached; required, and last)
// Lines starting with '#' are comments.
struct EdgeTrace {
  std::vector<double> ref, ref_phase, div;
  double              end = 0;
};

EdgeTrace read_edge_list(const std::string &file);
void      write_edge_list(const std::string &file, const EdgeTrace &edges);

// A wrdata file of v(ref) v(div) and the ring's phase in units of phase_scale cycles
EdgeTrace edges_from_trace(const Trace &tr, double vdd, double phase_scale);

// Either form, told apart by the first word of the first line that is not a comment
EdgeTrace read_edges(const std::string &file, double vdd, double phase_scale);

// ==========================================================================================
// Settling and in-lock runs
// ==========================================================================================
struct MeasOptions {
  double fref = 300e6, vdd = 0, release = 0, until = 0;
  double top = 11184811, step = 291, half = 4800;
  bool   hold = false;                // ratio held at the triangle's bottom
  int    window = 96;
  double window_end = 0;              // settle: the window ends at the last edge before it
  double phase_scale = 0;
  double c1 = 0, c2 = 0, mc_sample = 6, sign_min = 3;
  int    show = 0;
};

// programmed ring phase in cycles after x div cycles from the modulator's first edge
double programmed_phase(const MeasOptions &opt, double x);

// v(ref) v(div) ring, ring the ring's clock or with phase_scale its phase in that unit
Figures settle_figures(const MeasOptions &opt, const std::string &file);

// v(ref) v(div) v(clk) v(mc) v(vctrl) v(c1) p, p the supply power in W
Figures inlock_figures(const MeasOptions &opt, const std::string &file);

// ==========================================================================================
// Step responses
// ==========================================================================================
// A response is sampled once a reference cycle and averaged over `pattern` cycles, the
// modulator's pattern period, so the first-order divider's quantisation drops out. Times
// are the averaged samples' mean times.
struct Response {
  std::vector<double> t, y;
};

// Ring phase at the reference edges less its course before the step, a + f t with f the
// programmed ring frequency and a the mean over `before` cycles ending at the step, in
// degrees of the reference (ring cycles / ratio * 360).
Response output_phase_response(const EdgeTrace &e, double t_step, double ratio, double fref,
                               int before, int pattern, double t_stop);

// Phase error at the detector, div late positive, in degrees of the reference, less its
// mean over `before` cycles ending at the step.
Response phase_error_response(const EdgeTrace &e, double t_step, double fref, int before,
                              int pattern, double t_stop);

// Largest deviation after t_step and its time from the step, refined by a least-squares
// parabola through the samples that lie within `band` (a share of the peak) of the
// largest one. Throws when fewer than two samples follow the band, so that a run stopped
// before the peak never gives a figure.
struct Peak {
  double value = 0;
  double time  = 0;
  int    samples = 0;
};

Peak response_peak(const Response &r, double t_step, double band);

// Larger of |model - reference| / |reference| in peak value and in time to peak, in %
double step_error_pct(const Peak &model, const Peak &reference);

}  // namespace pll
