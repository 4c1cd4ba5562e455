# ------------------------------------------------------------------------------------------------
# Makefile : builds, loop runs and sign-off of kayspreadsynth
# ------------------------------------------------------------------------------------------------

SHELL    := /bin/bash
CORNER   ?= tt
CONFIG   := signoff/kayspreadsynth.toml
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
JOBS     ?= 8

RTL      := $(wildcard rtl/*.sv)
COSIM    := build/rtl/pll_ctrl_cosim.so
LOOPMEAS := build/bin/loopmeas
TESTS    := build/bin/loopmeas_test
GUARD    := build/va/step_guard.osdi
# a run of more than a minute, with its progress once a minute: $(call WATCH,label,folder)
WATCH     = rm -rf $(2) && bench/watch.sh $(1) $(2)

.PHONY: all loop settle compare inlock loop-settle cal bias ring-detail ring-source presc-release crossings wires2x \
        test check signoff pending clean tool-check

all: $(COSIM) $(LOOPMEAS) $(TESTS) $(GUARD) model-lib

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

$(LOOPMEAS): model/loopmeas.cpp model/trace_measure.cpp model/trace_measure.hpp
	@mkdir -p build/bin
	$(CXX) $(CXXFLAGS) -Imodel -o $@ model/loopmeas.cpp model/trace_measure.cpp

$(GUARD): bench/step_guard.va
	@mkdir -p build/va
	openvaf $< -o $@

$(TESTS): tests/loopmeas_test.cpp
	@mkdir -p build/bin
	$(CXX) $(CXXFLAGS) -o $@ $<

# ================================================================================================
# Runs
# ================================================================================================

# Design benches whose figures no row of the specification reads. They run from their own
# configuration, outside the sign-off.
cal: all
	@$(call WATCH,cal,build/cal/$(CORNER)) signoff sim bench/blocks.toml cal --corner $(CORNER) \
	  --out build/cal/$(CORNER)

# the sign-off's bias bench at both ends of the temperature range
bias: all
	@failed=0; for t in -40 125; do \
	  rm -rf build/bias/$(CORNER)_$$t; \
	  bench/watch.sh "bias $(CORNER) $$t C" build/bias/$(CORNER)_$$t signoff sim $(CONFIG) bias \
	    --corner $(CORNER) --at temp=$$t --out build/bias/$(CORNER)_$$t || failed=1; \
	done; exit $$failed

# every corner at both ends of the temperature range, each point in its own folder
ring-detail: all
	@failed=0; for c in tt ss ff; do for t in -40 125; do \
	  rm -rf build/ring_detail/$${c}_$$t; \
	  bench/watch.sh "ring_detail $$c $$t C" build/ring_detail/$${c}_$$t sh -c \
	    "signoff sim bench/blocks.toml ring_detail --corner $$c --at temp=$$t \
	    --out build/ring_detail/$${c}_$$t > build/ring_detail_$${c}_$$t.log 2>&1" || failed=1; \
	  grep -h -E '^ring_detail|^row' build/ring_detail_$${c}_$$t.log; \
	done; done; exit $$failed

# The ring's edges, levels, duty and drive at every corner at -40, 25 and 125 C, written into
# bench/ring_source.inc, the clock source of the drv bench. Each point takes about 2 minutes.
ring-source:
	@mkdir -p build/ring_source; failed=0; \
	for c in tt ss ff; do for t in -40 25 125; do \
	  rm -rf build/ring_source/$${c}_$$t; \
	  bench/watch.sh "ring_edges $$c $$t C" build/ring_source/$${c}_$$t sh -c \
	    "signoff sim bench/blocks.toml ring_edges --corner $$c --at temp=$$t \
	    --out build/ring_source/$${c}_$$t > build/ring_source/$${c}_$$t.log 2>&1" || failed=1; \
	  grep -h -E '^ring_edges' build/ring_source/$${c}_$$t.log; \
	done; done; \
	[ $$failed = 0 ] || { echo "ring-source: a ring_edges run failed, bench/ring_source.inc is unchanged"; exit 1; }; \
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain -- analog bench | grep -q . && echo ' with local changes')"; \
	python3 bench/ring_source.py build/ring_source "$$commit" > build/ring_source/ring_source.inc && \
	  mv build/ring_source/ring_source.inc bench/ring_source.inc && \
	  echo "ring-source: bench/ring_source.inc written from commit $$commit"

# The prescaler's first div cycle over the release's phase at every corner at both ends of the
# temperature range, one point at a time. A line every 30 s shows the releases measured so far.
presc-release:
	@mkdir -p build/presc_release; failed=0; summary=""; \
	for c in tt ss ff; do for t in -40 125; do \
	  out=build/presc_release/$${c}_$$t; log=build/presc_release_$${c}_$$t.log; rm -rf $$out; \
	  start=$$(date +%s); tick=0; \
	  signoff sim bench/blocks.toml presc_release --corner $$c --at temp=$$t --out $$out > $$log 2>&1 & \
	  pid=$$!; \
	  while kill -0 $$pid 2> /dev/null; do \
	    sleep 5; tick=$$((tick + 1)); \
	    if [ $$((tick % 6)) = 0 ]; then \
	      n=$$(cat $$out/spec/presc_release/*/run.log 2> /dev/null | grep -c '^trl '); \
	      echo "presc_release $$c $$t C: $$n releases measured in $$(($$(date +%s) - start)) s"; \
	    fi; \
	  done; \
	  wait $$pid || failed=1; \
	  run=$$(ls $$out/spec/presc_release/*/run.log 2> /dev/null | head -n 1); \
	  figures=$$(grep -hE '^(wrong_phases|unmeasured_phases|short_runs|latency_m|margin_min)[a-z_]* = ' \
	    $$run 2> /dev/null | tr '\n' ' '); \
	  echo "presc_release $$c $$t C done in $$(($$(date +%s) - start)) s"; \
	  echo "$$figures" | grep -qE 'wrong_phases = 0 unmeasured_phases = 0 short_runs = 0' || failed=1; \
	  summary="$$summary$$c $$t C: $${figures:-no figures}\n"; \
	done; done; \
	for c in tt ss ff; do for t in -40 125; do \
	  grep -hE '^(phase|boundary)' build/presc_release/$${c}_$$t/spec/presc_release/*/run.log \
	    2> /dev/null | sed "s/^/$$c $$t C, /"; \
	done; done; \
	printf "$$summary"; \
	echo "presc_release at commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- analog bench \
	  | grep -q . && echo ' with local changes')"; \
	exit $$failed

# Each block's shortest bench at the four corner crossings, JOBS points at once, in
# build/crossings. BENCHES narrows the list, with spaces between the names.
crossings: all
	@bench/crossings.sh -j $(JOBS) $(BENCHES)

# Every bench with cwire doubled, beside the same run at 0.15 fF or the figures of a sign-off
# run's folder given as NORMAL, in build/wires2x. The table is recorded and gates nothing.
wires2x: all
	@bench/wires2x.sh -j $(JOBS) $(if $(NORMAL),--normal $(NORMAL)) $(BENCHES)

check: all lint model-test
	$(TESTS) $(LOOPMEAS)
	cd tests/cases && ngspice -b ring_figures.sp > ../../build/ring_figures.log 2>&1
	@grep -q '^ring_figures failures = 0$$' build/ring_figures.log || \
	  { tail -n 20 build/ring_figures.log; echo "error: the ring bench's figure tests failed"; exit 1; }
	@echo "ring_figures: 0 failures"
	cd tests/cases && ngspice -b clock_edges.sp > ../../build/clock_edges.log 2>&1
	@grep -q '^clock_edges failures = 0$$' build/clock_edges.log || \
	  { tail -n 20 build/clock_edges.log; echo "error: the driver bench's figure tests failed"; exit 1; }
	@echo "clock_edges: 0 failures"
	cd tests/cases && ngspice -b inlock_preset.sp > ../../build/inlock_preset.log 2>&1
	@grep -q '^inlock_preset failures = 0$$' build/inlock_preset.log || \
	  { tail -n 20 build/inlock_preset.log; echo "error: the in-lock preset figure's tests failed"; exit 1; }
	@echo "inlock_preset: 0 failures"
	python3 tests/pump_run_test.py
	python3 tests/bias_run_test.py
	python3 tests/ring_source_test.py
	python3 tests/presc_run_test.py
	python3 tests/sweep_table_test.py
	bash tests/characterise_test.sh

signoff: all
	@set -o pipefail; bench/watch.sh signoff build/signoff signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: check signoff pending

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

# ================================================================================================
# Loop model
# ================================================================================================
# libpllmodel.a holds the model, its measurements, the Verilated logic and Verilator's runtime,
# so a bench links it alone (with -lpthread) and includes model/pll_model.hpp.
MODEL_DIR      := build/model
MODEL_VOBJ     := $(MODEL_DIR)/vobj
MODEL_LIB      := $(MODEL_DIR)/libpllmodel.a
MODEL_BENCH    := $(MODEL_DIR)/model_bench
MODEL_TEST     := $(MODEL_DIR)/model_test
MODEL_PARAMS   := $(MODEL_DIR)/model_params
MODEL_COMPARE  := $(MODEL_DIR)/model_compare
MODEL_SRC      := model/pll_model.cpp model/block_params.cpp model/loop_measure.cpp \
                  model/params_builder.cpp model/trace_measure.cpp
MODEL_OBJ      := $(patsubst model/%.cpp,$(MODEL_DIR)/%.o,$(MODEL_SRC))
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel -I$(MODEL_VOBJ) \
                  -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: model model-lib model-test model-r5

model-lib: $(MODEL_LIB) $(MODEL_BENCH) $(MODEL_PARAMS) $(MODEL_COMPARE) $(MODEL_TEST)

# the model bench at one corner and every temperature
model: all
	@$(call WATCH,model,build/model/$(CORNER)) signoff sim $(CONFIG) model --corner $(CORNER) \
	  --out build/model/$(CORNER)

$(MODEL_VOBJ)/Vpll_ctrl__ALL.a: $(RTL)
	@mkdir -p $(MODEL_VOBJ)
	verilator --cc --build -j 1 -O2 -Wno-fatal --no-timing --top-module pll_ctrl \
	  -Mdir $(MODEL_VOBJ) -CFLAGS "-O2 -std=c++17" $(filter-out %_cosim.sv,$(RTL))

$(MODEL_DIR)/%.o: model/%.cpp $(wildcard model/*.hpp) $(MODEL_VOBJ)/Vpll_ctrl__ALL.a
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_LIB): $(MODEL_OBJ) $(MODEL_VOBJ)/Vpll_ctrl__ALL.a
	rm -f $@
	{ echo "create $@"; echo "addlib $(MODEL_VOBJ)/Vpll_ctrl__ALL.a"; \
	  echo "addlib $(MODEL_VOBJ)/libverilated.a"; \
	  for o in $(MODEL_OBJ); do echo "addmod $$o"; done; echo save; echo end; } | ar -M
	ranlib $@

$(MODEL_BENCH): model/model_bench.cpp $(MODEL_LIB)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LIB) -lpthread

$(MODEL_PARAMS): model/model_params.cpp $(MODEL_LIB)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LIB) -lpthread

$(MODEL_COMPARE): model/model_compare.cpp $(MODEL_LIB)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LIB) -lpthread

$(MODEL_TEST): tests/model_test.cpp $(MODEL_LIB)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LIB) -lpthread

model-test: $(MODEL_TEST)
	$(MODEL_TEST)

# Mode switches and a -40 to 125 C ramp at $(CORNER), from the model bench at both ends of
# the range, in build/model_r5/$(CORNER). About four minutes a corner, outside the sign-off.
model-r5: all
	$(CXX) $(MODEL_CXXFLAGS) -o $(MODEL_DIR)/model_r5 model/model_r5.cpp $(MODEL_LIB) -lpthread
	model/model_r5.sh $(CORNER)

# ================================================================================================
# Logic
# ================================================================================================
# The logic bench links the loop model. Its build log is kept out of the bench's output, which
# prints only the cases and the figures.
LOGIC_DIR   := build/logic
LOGIC_BENCH := $(LOGIC_DIR)/logic_bench

.PHONY: rtl lint reset-test logic-bench logic

rtl: lint $(COSIM)

lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(filter-out %_cosim.sv,$(RTL))
	verilator --lint-only -Wall --top-module pll_ctrl_cosim $(RTL)

reset-test:
	tests/reset_test.sh

$(LOGIC_BENCH): tests/logic_bench.cpp $(MODEL_LIB)
	@mkdir -p $(LOGIC_DIR)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LIB) -lpthread

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@$(MAKE) --no-print-directory $(LOGIC_BENCH) > $(LOGIC_DIR)/build.log 2>&1 || \
	  { cat $(LOGIC_DIR)/build.log; echo "error: the logic bench did not build"; exit 1; }
	$(LOGIC_BENCH)

logic: reset-test logic-bench

# ================================================================================================
# Closed-loop runs
# ================================================================================================

# Commit of the run's figures, taken as the run starts, with a note when analog/, bench/ or rtl/
# had local changes
COMMIT_NOW = commit="$$(git rev-parse --short HEAD)$$(git status --porcelain -- analog bench rtl \
  | grep -q . && echo ' with local changes')"

# The transistor loop for 40 reference cycles from near lock, in build/full/$(CORNER). Both
# whole-loop runs print their simulated time once a minute.
loop: all
	@$(COMMIT_NOW); set -o pipefail; python3 bench/loop_run.py full --corner $(CORNER) --cycles 40 2>&1 | \
	  tee build/loop_$(CORNER).log; status=$$?; echo "commit $$commit"; exit $$status

# The settling run with its phase and ratio steps, and the model from the same state (the loop
# bench); settle is the same run under its older name. Then ten transistor cycles in lock.
compare: all
	@$(call WATCH,compare,build/compare/$(CORNER)) signoff sim $(CONFIG) loop --corner $(CORNER) \
	  --out build/compare/$(CORNER)

settle: compare

inlock: all
	@$(call WATCH,inlock,build/inlock/$(CORNER)) signoff sim $(CONFIG) inlock --corner $(CORNER) \
	  --out build/inlock/$(CORNER)

# The whole loop on transistors settling from 10 mV off lock, 31 to 40 minutes a corner. It runs
# outside the sign-off, in build/full/$(CORNER).
loop-settle: all
	@$(COMMIT_NOW); set -o pipefail; python3 bench/loop_run.py full --corner $(CORNER) 2>&1 | \
	  tee build/loop_settle_$(CORNER).log; status=$$?; echo "commit $$commit"; exit $$status
