// ------------------------------------------------------------------------------------------
// model_params.cpp : writes block parameters from the block decks' figures
// ------------------------------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "params_builder.hpp"

int main(int argc, char **argv)
{
  std::string file, source;
  double fref = 0, vdd = 0;
  for (int i = 1; i < argc; ++i) {
    std::string arg = argv[i];
    auto next = [&]() -> std::string {
      if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
      return argv[++i];
    };
    try {
      if (arg == "--source")    source = next();
      else if (arg == "--fref") fref = std::stod(next());
      else if (arg == "--vdd")  vdd = std::stod(next());
      else if (file.empty())    file = arg;
      else throw std::runtime_error("unexpected argument " + arg);
    } catch (const std::exception &e) {
      std::fprintf(stderr, "model_params: %s\n", e.what());
      return 2;
    }
  }
  if (file.empty() || source.empty() || !(fref > 0) || !(vdd > 0)) {
    std::fprintf(stderr, "usage: model_params FIGURES --source TEXT --fref HZ --vdd V\n");
    return 2;
  }
  try {
    std::ifstream in(file);
    if (!in) throw std::runtime_error("cannot read " + file);
    std::stringstream text;
    text << in.rdbuf();
    pll::BlockParams p = pll::build_params(text.str(), source, fref, vdd);
    std::printf("# Written by model_params from the block decks of bench/characterise.sh.\n%s",
                p.format().c_str());
  } catch (const std::exception &e) {
    std::fprintf(stderr, "model_params: %s\n", e.what());
    return 1;
  }
  return 0;
}
