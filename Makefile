# ------------------------------------------------------------------------------------------------
# Makefile : builds, loop runs and sign-off of kayspreadsynth
# ------------------------------------------------------------------------------------------------

CORNER   ?= tt
CYCLES   ?= 40
CONFIG   := signoff/kayspreadsynth.toml
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

RTL      := $(wildcard rtl/*.sv)
COSIM    := build/rtl/pll_ctrl_cosim.so
LOOPMEAS := build/bin/loopmeas
TESTS    := build/bin/loopmeas_test

.PHONY: all loop test check signoff pending clean

all: $(COSIM) $(LOOPMEAS) $(TESTS)

# ================================================================================================
# Builds
# ================================================================================================

# vlnggen names its output after a .v source only, so the hidden .so it writes is renamed. It
# exits 0 when Verilator fails, so the rename is what fails the recipe.
$(COSIM): $(RTL)
	@mkdir -p build/rtl
	cd build/rtl && rm -rf _obj_dir .so pll_ctrl_cosim.so && \
	  ngspice vlnggen -- --top-module pll_ctrl_cosim $(addprefix ../../,$(RTL)) </dev/null && \
	  mv .so pll_ctrl_cosim.so

$(LOOPMEAS): bench/loopmeas.cpp
	@mkdir -p build/bin
	$(CXX) $(CXXFLAGS) -o $@ $<

$(TESTS): tests/loopmeas_test.cpp
	@mkdir -p build/bin
	$(CXX) $(CXXFLAGS) -o $@ $<

# ================================================================================================
# Runs
# ================================================================================================

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER) --at cycles=$(CYCLES)

check: all
	$(TESTS) $(LOOPMEAS)

signoff: all
	signoff run $(CONFIG) | tee build/signoff.log
	@! grep -qE '^SIGNOFF (FAIL|ERROR)' build/signoff.log

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: check signoff pending

clean:
	rm -rf build
