# ------------------------------------------------------------------------------------------------
# Makefile : builds, loop runs and sign-off of kayspreadsynth
# ------------------------------------------------------------------------------------------------

CORNER   ?= tt
CONFIG   := signoff/kayspreadsynth.toml
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

RTL      := $(wildcard rtl/*.sv)
COSIM    := build/rtl/pll_ctrl_cosim.so
LOOPMEAS := build/bin/loopmeas
TESTS    := build/bin/loopmeas_test

.PHONY: all loop inlock loop-settle cal test check signoff pending clean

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

# Ring gate against each vcal tap during calibration counts. No row of the specification reads
# this figure, so the sign-off run leaves the bench out.
cal: all
	signoff sim $(CONFIG) cal --corner $(CORNER)

check: all
	$(TESTS) $(LOOPMEAS)

signoff: all
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: check signoff cal pending

clean:
	rm -rf build

# ================================================================================================
# Closed-loop runs
# ================================================================================================

# Settling run with the behavioural ring, and ten transistor cycles in lock
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

inlock: all
	signoff sim $(CONFIG) inlock --corner $(CORNER)

# The whole loop on transistors settling from 10 mV off lock, 31 to 40 minutes a corner. It runs
# outside the sign-off, in build/full/$(CORNER).
loop-settle: all
	python3 bench/loop_run.py full --corner $(CORNER) | tee build/loop_settle_$(CORNER).log
