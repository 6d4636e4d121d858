# GLADYN build and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: wire2 all build model-build model model-test loop mismatch pump-mismatch overlap behavioural-loop fld-hold-sweep unit rtl-test rtl-reset-test signoff test benches crossings crossings-summary vco-crossings power plots model-params model-hold-sweep clean

all: build

# Compile the logic and the bench models
build: model-build
	@for tool in iverilog yosys; do command -v $$tool > /dev/null || { echo "build: $$tool is not on the PATH" >&2; exit 1; }; done
	@mkdir -p build/rtl
	iverilog -g2012 -s loop_logic -o build/rtl/loop_logic.vvp rtl/*.sv
	iverilog -g2012 -s gladyn_ctrl -o build/rtl/gladyn_ctrl.vvp rtl/*.sv
	iverilog -g2012 -s settle_top -o build/rtl/settle_top.vvp benches/models/settle_top.v rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top loop_logic; synth -top loop_logic" -l build/rtl/yosys.log > /dev/null
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top gladyn_ctrl; synth -top gladyn_ctrl" -l build/rtl/yosys_ctrl.log > /dev/null

# Build the loop model around the Verilated logic
model-build:
	@for tool in cmake verilator g++; do command -v $$tool > /dev/null || { echo "model-build: $$tool is not on the PATH" >&2; exit 1; }; done
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/model -j2

# Run the model's own tests
model-test: model-build
	cd build/model && ctest --output-on-failure

# Model bench at one corner: block runs, then the model's rows
model: model-build
	signoff sim signoff/gladyn.toml model --corner $(CORNER)

# Closed loop at one corner, with its figures
loop: model-build
	signoff sim signoff/gladyn.toml loop --corner $(CORNER)

# Mismatch bench at one corner: 20 seeds and the tau_AD margin per side
mismatch:
	signoff sim signoff/gladyn.toml mismatch --corner $(CORNER) -j 1

# Pump deck alone over seeds 1 to 100 at the loop's 4.8 GHz code, with the lock point's shift
PUMP_SEEDS ?= 100
pump-mismatch:
	$(PYTHON) scripts/spice_run.py --command "$(PYTHON) scripts/mismatch_bench.py --pump-seeds $(PUMP_SEEDS)" --dir build/pump_mismatch_$(CORNER) --corner $(CORNER)

# Band overlap under mismatch at one corner: 20 seeds of ring transients
overlap:
	signoff sim signoff/gladyn.toml overlap --corner $(CORNER)

# Loop closed on behavioural blocks, the first closure
behavioural-loop: build
	$(PYTHON) scripts/spice_run.py --command "$(PYTHON) scripts/behavioural_loop.py" --dir build/behavioural --corner tt

# FLD_HOLD sweep on the behavioural loop, outside CI
FLD_HOLDS ?= 16,24,32,40,48,56,64,72
FLD_HOLD_CASES ?= step,up,down
FLD_HOLD_DIR ?= build/fld_hold_sweep
fld-hold-sweep: build
	$(PYTHON) scripts/spice_run.py --command "$(PYTHON) scripts/behavioural_loop.py --sweep $(FLD_HOLDS) --cases $(FLD_HOLD_CASES)" --dir $(FLD_HOLD_DIR) --corner tt

# Loop model parameters from the block runs at one corner, kept as a test case
model-params:
	$(PYTHON) scripts/spice_run.py --command "$(PYTHON) scripts/model_bench.py --params-only --write tests/cases/model_$(CORNER).params --origin 'make model-params CORNER=$(CORNER)'" --dir build/model_$(CORNER) --corner $(CORNER)

# Block benches at one corner, outside sign-off
benches:
	@mkdir -p build
	for deck in benches/*.sp; do $(PYTHON) scripts/spice_run.py $$deck --corner $(CORNER) > build/$$(basename $$deck .sp).$(CORNER).log || exit 1; done

# Fail when pytest collects nothing or skips a test
unit: model-test
	@mkdir -p build
	@rm -f build/unit.xml
	$(PYTHON) -m pytest -q -rs -p no:cacheprovider tests --junitxml=build/unit.xml
	@grep -Eq '<testsuite [^>]*tests="[1-9]' build/unit.xml || { echo "unit: no test ran" >&2; exit 1; }
	@grep -Eq '<testsuite [^>]*skipped="0"' build/unit.xml || { echo "unit: a test was skipped" >&2; exit 1; }

rtl-test:
	bash tests/rtl/run.sh

# Reset test of the logic top alone
rtl-reset-test:
	bash tests/rtl/run.sh gladyn_reset

# Sign-off starts its runs in the order of the rows, and the locked rows of the vco, dtc, mismatch and
# model benches come before the loop's. Fifteen slots start the loop bench at all three corners at once
# with those twelve runs, because the ff settling run sets the length of CI. The command benches then take
# their ngspice runs from one pool in five priorities (scripts/cores.py): the loop's runs up to its settling
# run with the model's ring tables and DTC run, the common runs, the loop's transistor and front runs, the mismatch bench's and the overlap bench's;
# within a priority the bench that holds the fewest shared cores goes first. The pool holds two more runs
# than the machine has cores, so the
# cores stay busy while a bench works between its runs, and three of them serve the first priority alone, so
# the loop's runs never wait behind another bench's long run. The ff loop bench's runs run at nice 0, the
# others at nice 4 and the open rows' at nice 8. The short deck benches run outside the pool.
SIGNOFF_SLOTS ?= 15
SIGNOFF_CORES ?= $(shell echo $$(( $$(nproc) + 2 )))
SIGNOFF_CORES_FIRST ?= 3
signoff:
	@rm -rf build/cores
	@for config in $(CONFIGS); do echo "signoff run -j $(SIGNOFF_SLOTS) $$config, at most $(SIGNOFF_CORES) ngspice runs of the command benches at once, $(SIGNOFF_CORES_FIRST) of them kept for the loop's runs up to its settling run"; GLADYN_CORES_DIR=$(abspath build/cores) GLADYN_CORES=$(SIGNOFF_CORES) GLADYN_CORES_FIRST=$(SIGNOFF_CORES_FIRST) signoff run -j $(SIGNOFF_SLOTS) $$config || exit 1; done

test: build unit rtl-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Power of each analog block at 4.8 GHz near lock, outside CI. POWER_PARAMS_<corner> holds the band, control
# voltage, pump code and DTC code step that serve 4.8 GHz at that corner, in place of the deck's tt values.
POWER_PARAMS_tt :=
POWER_PARAMS_ss := lock_band=26 lock_vctrl=0.340 code_step=41
POWER_PARAMS_ff := lock_band=15 lock_vctrl=0.375 ip_code=7 code_step=75
power:
	@test "$(origin POWER_PARAMS_$(CORNER))" != undefined || { echo "power: no POWER_PARAMS_$(CORNER) for corner $(CORNER)" >&2; exit 1; }
	$(PYTHON) scripts/spice_run.py benches/power.sp --corner $(CORNER) $(foreach param,$(POWER_PARAMS_$(CORNER)),--param $(param))

# Crossings of the specification's ranges, outside CI
CROSSING_DIR := build/crossings
CROSSING_JOBS ?= 2
CROSSINGS := ss_cold ff_hot_low ss_passives ff_passives
crossing_ss_cold := --corner ss --at temp=-40
crossing_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665
crossing_ss_passives := --corner ss --at rscale=0.8 --at cscale=0.8
crossing_ff_passives := --corner ff --at rscale=1.2 --at cscale=1.2
# make wire2's crossings: each corner with every wire load doubled
crossing_wire2_tt := --corner tt --at wire=2
crossing_wire2_ss := --corner ss --at wire=2
crossing_wire2_ff := --corner ff --at wire=2

# Each block's shortest bench: a bench of signoff/gladyn.toml by name, or a deck (.sp) run by scripts/spice_run.py.
# benches/mmd.sp stands in for the mmd bench, which costs about three times as much and can be added as mmd.
# The vco bench starts two ngspice runs at once, so CROSSING_JOBS=2 can hold three processes.
CROSSING_BENCHES ?= vco dtc cp cml2cmos detectors benches/mmd.sp benches/bias.sp benches/loop_filter.sp benches/prescaler.sp

crossing_id = $(notdir $(1))
crossing_runs = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),crossing-run/$(call crossing_id,$(bench))/$(crossing)))
crossing_summaries = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),crossing-summary/$(call crossing_id,$(bench))/$(crossing)))

# Every bench at every crossing, then the summary of each run and the table of all
crossings:
	@$(MAKE) --no-print-directory -k -j$(CROSSING_JOBS) $(crossing_runs); \
	$(MAKE) --no-print-directory crossings-summary

# Summaries of the runs already in CROSSING_DIR, without running them again
crossings-summary: $(crossing_summaries)
	@$(PYTHON) scripts/crossings.py table $(CROSSING_DIR) --benches "$(CROSSING_BENCHES)" --crossings "$(CROSSINGS)" --write $(CROSSING_DIR)/summary.md

# The vco bench alone
vco-crossings:
	@$(MAKE) --no-print-directory crossings CROSSING_BENCHES=vco

define crossing_rule
.PHONY: crossing-run/$(call crossing_id,$(1))/$(2) crossing-summary/$(call crossing_id,$(1))/$(2)

# Run one bench at one crossing, with its exit, CPU time and commit
crossing-run/$(call crossing_id,$(1))/$(2):
	@rm -rf $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2)
	@mkdir -p $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2)
	@echo "crossings: $(1) at $(2) starts ($(crossing_$(2)))"
	@/usr/bin/time -f "%U %S %e" -o $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2)/time \
		$(PYTHON) scripts/crossings.py run $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2) --bench $(1) --arguments "$(crossing_$(2))" \
		> $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2)/runner.log 2>&1; \
		echo "crossings: $(1) at $(2) ends with exit $$$$(cat $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2)/exit 2> /dev/null || echo none)"

# Summarise one run
crossing-summary/$(call crossing_id,$(1))/$(2):
	@$(PYTHON) scripts/crossings.py summary $(CROSSING_DIR)/$(call crossing_id,$(1))/$(2) --bench $(1) --crossing $(2) --arguments "$(crossing_$(2))" > /dev/null
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(eval $(call crossing_rule,$(bench),$(crossing)))))

# Every bench with corners at tt, ss and ff with every wire load doubled (--at wire=2), outside CI, all at
# once in a core pool as in sign-off, then the table of every row's figure and margin at wire = 1 (the
# signoff run in RUN) and wire = 2 (scripts/wire_table.py)
WIRE_DIR := build/wire2
WIRE_BENCHES := vco dtc cml2cmos loop cp mmd detectors mismatch overlap model
wire2: build
	@rm -rf build/wire2-cores
	-@GLADYN_CORES_DIR=$(abspath build/wire2-cores) GLADYN_CORES=$(SIGNOFF_CORES) GLADYN_CORES_FIRST=$(SIGNOFF_CORES_FIRST) \
		$(MAKE) --no-print-directory crossings CROSSING_DIR=$(WIRE_DIR) CROSSINGS="wire2_tt wire2_ss wire2_ff" \
		CROSSING_BENCHES="$(WIRE_BENCHES)" CROSSING_JOBS=30
	$(PYTHON) scripts/wire_table.py $(RUN) $(WIRE_DIR) --write $(WIRE_DIR)/table.md

# The model through each loop bench's settling step at several FLD_HOLD values, outside CI
HOLDS ?= 34,40,44,48,52,56,64
model-hold-sweep: model-build
	@test -d $(RUN)/spec/loop || { echo "model-hold-sweep: $(RUN) holds no loop bench run" >&2; exit 1; }
	$(PYTHON) scripts/hold_sweep.py $(RUN) --holds $(HOLDS)

# Tuning curves, the tt lock transient and the tt phase noise from a sign-off run's outputs, outside CI
RUN ?= build/signoff/gladyn
LABEL ?= $(RUN)
PLOTS ?= tuning lock phase_noise
plots:
	@test -d $(RUN)/spec || { echo "plots: $(RUN) holds no sign-off run" >&2; exit 1; }
	@test -x build/plot-python/bin/python || { python3 -m venv build/plot-python && build/plot-python/bin/pip install -q numpy matplotlib; }
	build/plot-python/bin/python scripts/plots.py $(RUN) --label "$(LABEL)" --plots $(PLOTS)

clean:
	rm -rf build
