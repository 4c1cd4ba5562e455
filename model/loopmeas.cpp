// ------------------------------------------------------------------------------------------
// loopmeas.cpp : command-line front of the loop trace measurements
// ------------------------------------------------------------------------------------------
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <vector>

#include "trace_measure.hpp"

using namespace pll;

namespace {

const char *const usage_text =
    "usage: loopmeas settle|inlock [options] FILE\n"
    "       loopmeas steps [options] TRANSISTOR MODEL\n"
    "\n"
    "FILE is ngspice's wrdata output, each vector a pair of columns (time, value), or with\n"
    "wr_singlescale one time column and the values. A first line starting with 'time' is\n"
    "skipped. The vectors are\n"
    "  settle  v(ref) v(div) ring      ring is the ring's clock, or with --phase-scale S its\n"
    "                                  phase since the release in units of S cycles\n"
    "  inlock  v(ref) v(div) v(clk) v(mc) v(vctrl) v(c1) p      p is the supply power in W\n"
    "  steps   each trace is either such a file of v(ref) v(div) and the ring's phase, or an\n"
    "          edge list of lines 'ref TIME PHASE', 'div TIME' and a last 'end TIME'\n"
    "\n"
    "common options\n"
    "  --fref HZ      nominal reference frequency (default 300e6)\n"
    "  --vdd V        clock threshold V/2 (required)\n"
    "settle and inlock\n"
    "  --release T    time of the prescaler's release; the first div edge after it is the\n"
    "                 modulator's first cycle (required)\n"
    "  --until T      stop time of the run; a file that ends before it fails (required)\n"
    "  --top N        triangle top in 2^-24 (default 11184811)\n"
    "  --step N       triangle step a div cycle (default 291)\n"
    "  --half N       div cycles of each triangle slope (default 4800)\n"
    "  --hold         ratio held at the triangle's bottom\n"
    "settle\n"
    "  --window N     reference cycles of the frequency window at the end (default 96)\n"
    "  --window-end T the window ends at the last reference edge before T\n"
    "  --phase-scale S\n"
    "inlock\n"
    "  --c1 F --c2 F  filter capacitors, whose charge gives the pump's net correction (required)\n"
    "  --mc-sample N  ring cycles after div's edge at which the prescaler takes mc (default 6)\n"
    "  --sign-min D   least phase error in degrees whose correction sign is checked (default 3)\n"
    "  --show N       print the phase error, net pump charge and sign of the first N comparisons\n"
    "steps (at least one step)\n"
    "  --phase-step T --phase-until T   reference phase step and the end of its window; the\n"
    "                 output phase's response, against --ratio (required with it)\n"
    "  --ratio-step T --ratio-until T   ratio step and the end of its window; the phase\n"
    "                 error's response\n"
    "  --phase-scale S  unit of a wrdata file's phase, in ring cycles (required for one)\n"
    "  --before N     cycles of each response's baseline before its step (default 48)\n"
    "  --pattern N    cycles of the modulator's pattern, the response's average (default 12)\n"
    "  --band B       share of the peak whose samples fix its parabola (default 0.02)\n";

struct Options {
  std::string              mode;
  std::vector<std::string> files;
  MeasOptions              meas;
  double phase_step = NAN, phase_until = NAN, ratio_step = NAN, ratio_until = NAN, ratio = 0;
  int    before = 48, pattern = 12;
  double band   = 0.02;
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

int whole(double n, double lo, double hi, const std::string &what)
{
  if (n < lo || n > hi || n != std::floor(n))
    throw MeasError(what + " must be a whole number from " + std::to_string(static_cast<long>(lo)) +
                    " to " + std::to_string(static_cast<long>(hi)));
  return static_cast<int>(n);
}

Options parse_options(int argc, char **argv)
{
  Options      opt;
  MeasOptions &m = opt.meas;
  m.release = m.until = NAN;
  if (argc < 2) throw MeasError("no mode");
  opt.mode = argv[1];
  if (opt.mode == "-h" || opt.mode == "--help") {
    std::fputs(usage_text, stdout);
    std::exit(0);
  }
  if (opt.mode != "settle" && opt.mode != "inlock" && opt.mode != "steps")
    throw MeasError("unknown mode " + opt.mode);
  for (int i = 2; i < argc; ++i) {
    const std::string arg = argv[i];
    auto value = [&]() {
      if (i + 1 >= argc) throw MeasError(arg + " needs a value");
      return parse_number(argv[++i], arg);
    };
    if (arg == "--fref")             m.fref        = value();
    else if (arg == "--vdd")         m.vdd         = value();
    else if (arg == "--release")     m.release     = value();
    else if (arg == "--until")       m.until       = value();
    else if (arg == "--top")         m.top         = value();
    else if (arg == "--step")        m.step        = value();
    else if (arg == "--half")        m.half        = value();
    else if (arg == "--hold")        m.hold        = true;
    else if (arg == "--window-end")  m.window_end  = value();
    else if (arg == "--phase-scale") m.phase_scale = value();
    else if (arg == "--c1")          m.c1          = value();
    else if (arg == "--c2")          m.c2          = value();
    else if (arg == "--mc-sample")   m.mc_sample   = value();
    else if (arg == "--sign-min")    m.sign_min    = value();
    else if (arg == "--show")        m.show        = whole(value(), 0, 100, "--show");
    else if (arg == "--window")      m.window      = whole(value(), 3, 100000, "--window");
    else if (arg == "--phase-step")  opt.phase_step  = value();
    else if (arg == "--phase-until") opt.phase_until = value();
    else if (arg == "--ratio-step")  opt.ratio_step  = value();
    else if (arg == "--ratio-until") opt.ratio_until = value();
    else if (arg == "--ratio")       opt.ratio       = value();
    else if (arg == "--before")      opt.before      = whole(value(), 1, 10000, "--before");
    else if (arg == "--pattern")     opt.pattern     = whole(value(), 1, 10000, "--pattern");
    else if (arg == "--band")        opt.band        = value();
    else if (arg.size() > 1 && arg[0] == '-') throw MeasError("unknown option " + arg);
    else opt.files.push_back(arg);
  }
  if (m.vdd <= 0) throw MeasError("--vdd is required and positive");
  if (m.fref <= 0) throw MeasError("--fref must be positive");
  if (m.phase_scale < 0) throw MeasError("--phase-scale must be positive");
  if (opt.mode == "steps") {
    if (opt.files.size() != 2) throw MeasError("steps needs a transistor trace and a model trace");
    const bool phase = !std::isnan(opt.phase_step), ratio = !std::isnan(opt.ratio_step);
    if (!phase && !ratio) throw MeasError("steps needs --phase-step or --ratio-step");
    if (phase && (std::isnan(opt.phase_until) || !(opt.ratio > 1)))
      throw MeasError("--phase-step needs --phase-until and --ratio");
    if (ratio && std::isnan(opt.ratio_until)) throw MeasError("--ratio-step needs --ratio-until");
    if (!(opt.band > 0 && opt.band < 1)) throw MeasError("--band must lie between 0 and 1");
    return opt;
  }
  if (opt.files.size() != 1) throw MeasError(opt.files.empty() ? "no input file" : "more than one input file");
  if (std::isnan(m.release)) throw MeasError("--release is required");
  if (std::isnan(m.until)) throw MeasError("--until is required");
  if (m.half < 1 || m.step < 0) throw MeasError("bad triangle");
  if (opt.mode == "inlock" && (m.c1 <= 0 || m.c2 <= 0)) throw MeasError("inlock needs --c1 and --c2");
  return opt;
}

// ==========================================================================================
// Steps
// ==========================================================================================
// Each step's transistor and model peaks, and the error between them
Figures steps(const Options &opt)
{
  const MeasOptions &m = opt.meas;
  const EdgeTrace transistor = read_edges(opt.files[0], m.vdd, m.phase_scale);
  const EdgeTrace model      = read_edges(opt.files[1], m.vdd, m.phase_scale);
  Figures figs;
  auto add = [&](const std::string &name, double value) {
    if (!std::isfinite(value)) throw MeasError(name + " is not finite");
    figs.emplace_back(name, value);
  };
  // a failure names the step and the trace it came from
  auto peak = [&](const std::string &what, const std::function<Response()> &response, double t_step) {
    try {
      return response_peak(response(), t_step, opt.band);
    } catch (const MeasError &e) {
      throw MeasError(what + ": " + e.what());
    }
  };
  auto report = [&](const std::string &name, const Peak &t, const Peak &md) {
    add(name + "_peak_deg", t.value);
    add(name + "_peak_ns", t.time * 1e9);
    add("model_" + name + "_peak_deg", md.value);
    add("model_" + name + "_peak_ns", md.time * 1e9);
    add(name + "_step_pct", step_error_pct(md, t));
  };
  if (!std::isnan(opt.phase_step)) {
    auto response = [&](const EdgeTrace &e) {
      return output_phase_response(e, opt.phase_step, opt.ratio, m.fref, opt.before, opt.pattern,
                                   opt.phase_until);
    };
    const Peak t = peak("phase step, transistors", [&] { return response(transistor); }, opt.phase_step);
    const Peak md = peak("phase step, model", [&] { return response(model); }, opt.phase_step);
    report("phase", t, md);
  }
  if (!std::isnan(opt.ratio_step)) {
    auto response = [&](const EdgeTrace &e) {
      return phase_error_response(e, opt.ratio_step, m.fref, opt.before, opt.pattern, opt.ratio_until);
    };
    const Peak t = peak("ratio step, transistors", [&] { return response(transistor); }, opt.ratio_step);
    const Peak md = peak("ratio step, model", [&] { return response(model); }, opt.ratio_step);
    report("ratio", t, md);
  }
  return figs;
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
    Figures figs;
    if (opt.mode == "settle")      figs = settle_figures(opt.meas, opt.files[0]);
    else if (opt.mode == "inlock") figs = inlock_figures(opt.meas, opt.files[0]);
    else                           figs = steps(opt);
    for (const auto &f : figs) std::printf("%s = %.9g\n", f.first.c_str(), f.second);
  } catch (const std::exception &e) {
    std::fprintf(stderr, "loopmeas: %s\n", e.what());
    return 1;
  }
  return 0;
}
