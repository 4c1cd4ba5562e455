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

.PHONY: all loop cal test check signoff pending clean tool-check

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

# The short run does not settle, so its rows print as unmet. The target fails only when the run
# gave no frequency error.
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER) --at cycles=$(CYCLES) | tee build/loop_$(CORNER).log || true
	@grep -q 'ferr_ppm=' build/loop_$(CORNER).log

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
# Simulator check
# ================================================================================================
# d_cosim only warns when its library fails to load and the run goes on with zero outputs, so
# the log is searched as well as the figures.
tool-check: $(COSIM)
	@mkdir -p build/toolcheck
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cases/tool_check.sp > build/toolcheck/tool_check.sp
	cd build/toolcheck && ngspice -b tool_check.sp > tool_check.log 2>&1
	@! grep -qiE 'failed to load|cannot open shared|error' build/toolcheck/tool_check.log
	@awk '/^inverter_out_v =/ { ok += ($$3 > 0.65) } /^cosim_presc_rst_v =/ { ok += ($$3 > 0.65) } \
	     END { if (ok != 2) { print "tool-check: OSDI or d_cosim did not work"; exit 1 } \
	           print "tool-check: OSDI models and d_cosim load" }' build/toolcheck/tool_check.log
