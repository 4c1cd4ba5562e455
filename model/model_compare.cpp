// ------------------------------------------------------------------------------------------
// model_compare.cpp : the model through the settling run's writes and steps
// ------------------------------------------------------------------------------------------
#include <sys/resource.h>

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "pll_model.hpp"
#include "trace_measure.hpp"

using namespace pll;

namespace {

const char *const usage_text =
    "usage: model_compare PARAMS WRITES [options]\n"
    "\n"
    "Runs the model through the settling run's register writes and steps, and writes its\n"
    "reference and div edges as an edge list. WRITES holds lines 'EDGE ADDRESS DATA', the\n"
    "write taken on reference edge EDGE, which rises at (EDGE + 0.5) / fref as in the deck.\n"
    "Times in the edge list are the deck's.\n"
    "\n"
    "  --vstart V         vctrl and C1 at the start (required)\n"
    "  --release-delay S  first div edge this long after the releasing reference edge (required)\n"
    "  --phase-edge K     reference edge from which every edge comes late (optional)\n"
    "  --phase-delay S    how late (with --phase-edge)\n"
    "  --stop T           end of the run (required)\n"
    "  --out FILE         edge list (required)\n";

double number(const std::string &text, const std::string &what)
{
  errno = 0;
  char  *end   = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw std::invalid_argument("bad value '" + text + "' for " + what);
  return value;
}

std::map<long, std::pair<unsigned, unsigned>> read_writes(const std::string &path)
{
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::map<long, std::pair<unsigned, unsigned>> writes;
  std::string line;
  long        lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    std::istringstream words(line);
    std::string        edge, addr, data, extra;
    if (!(words >> edge) || edge[0] == '#') continue;
    if (!(words >> addr >> data) || (words >> extra))
      throw std::runtime_error(path + ":" + std::to_string(lineno) + ": expected edge, address and data");
    char *end = nullptr;
    long  e   = std::strtol(edge.c_str(), &end, 10);
    if (*end) throw std::runtime_error(path + ":" + std::to_string(lineno) + ": bad edge");
    unsigned long a = std::strtoul(addr.c_str(), &end, 0);
    if (*end || a > 15) throw std::runtime_error(path + ":" + std::to_string(lineno) + ": bad address");
    unsigned long d = std::strtoul(data.c_str(), &end, 0);
    if (*end || d > 255) throw std::runtime_error(path + ":" + std::to_string(lineno) + ": bad data");
    if (e < 0 || writes.count(e)) throw std::runtime_error(path + ":" + std::to_string(lineno) + ": bad or repeated edge");
    writes[e] = {static_cast<unsigned>(a), static_cast<unsigned>(d)};
  }
  if (writes.empty()) throw std::runtime_error(path + ": no writes");
  return writes;
}

double cpu_seconds()
{
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec + u.ru_stime.tv_usec * 1e-6;
}

}  // namespace

int main(int argc, char **argv)
{
  if (argc < 3) {
    std::fputs(usage_text, stderr);
    return 2;
  }
  try {
    double      vstart = NAN, release_delay = NAN, phase_delay = 0, stop = NAN;
    long        phase_edge = -1;
    std::string out;
    for (int i = 3; i < argc; ++i) {
      const std::string arg = argv[i];
      if (i + 1 >= argc) throw std::invalid_argument(arg + " needs a value");
      const std::string val = argv[++i];
      if (arg == "--vstart")             vstart        = number(val, arg);
      else if (arg == "--release-delay") release_delay = number(val, arg);
      else if (arg == "--phase-edge")    phase_edge    = static_cast<long>(number(val, arg));
      else if (arg == "--phase-delay")   phase_delay   = number(val, arg);
      else if (arg == "--stop")          stop          = number(val, arg);
      else if (arg == "--out")           out           = val;
      else throw std::invalid_argument("unknown option " + arg);
    }
    if (std::isnan(vstart) || std::isnan(release_delay) || std::isnan(stop) || out.empty())
      throw std::invalid_argument("--vstart, --release-delay, --stop and --out are required");

    const BlockParams p = BlockParams::load(argv[1]);
    const auto writes   = read_writes(argv[2]);
    const double tref   = 1 / p.fref;
    const double cpu0   = cpu_seconds();

    // The model's reference edge k rises at k tref, the deck's at (k + 0.5) tref, so the
    // deck's edge e is the model's e + 1, half a period later in the model's time.
    PllModel  m(p);
    EdgeTrace e;
    m.set_filter(vstart, vstart);
    m.set_release_delay(release_delay);
    m.set_ref_hook([&](const RefSample &s) {
      e.ref.push_back(s.time - 0.5 * tref);
      e.ref_phase.push_back(s.ring_phase);
    });
    m.set_div_hook([&](double t) { e.div.push_back(t - 0.5 * tref); });

    // writes and the phase step, each between the fall before its edge and the edge
    const long last = static_cast<long>(std::floor(stop / tref - 0.5));
    for (long edge = 0; edge <= last; ++edge) {
      m.run_for((edge + 0.75) * tref - m.time());
      auto w = writes.find(edge);
      if (w != writes.end()) m.write_reg(w->second.first, w->second.second);
      if (edge == phase_edge) m.set_ref_delay(phase_delay);
    }
    if (writes.rbegin()->first > last) throw std::runtime_error("a register write falls after the run");
    m.run_for(stop + 0.5 * tref - m.time());
    e.end = m.time() - 0.5 * tref;
    if (m.ref_cycles() != static_cast<uint64_t>(last + 1)) throw std::runtime_error("the model lost a reference edge");
    write_edge_list(out, e);
    std::printf("model_vctrl_end_v = %.9g\n", m.vctrl());
    std::printf("model_cpu_s = %.3f\n", cpu_seconds() - cpu0);
  } catch (const std::exception &ex) {
    std::fprintf(stderr, "model_compare: %s\n", ex.what());
    return 1;
  }
  return 0;
}
