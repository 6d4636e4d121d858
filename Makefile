# GLADYN build and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build loop loop-ff behavioural-loop unit rtl-test signoff test benches clean

all: build

# Compile the logic and the bench models
build:
	@for tool in iverilog yosys; do command -v $$tool > /dev/null || { echo "build: $$tool is not on the PATH" >&2; exit 1; }; done
	@mkdir -p build/rtl
	iverilog -g2012 -s loop_logic -o build/rtl/loop_logic.vvp rtl/*.sv
	iverilog -g2012 -s settle_top -o build/rtl/settle_top.vvp benches/models/settle_top.v rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top loop_logic; synth -top loop_logic" -l build/rtl/yosys.log > /dev/null

# Closed loop at one corner, with its figures
loop:
	signoff sim signoff/gladyn.toml loop --corner $(CORNER)

# The loop at ff with the settling run at 3 ps, outside CI
loop-ff:
	LOOP_SETTLE_STEP=3e-12 signoff sim signoff/gladyn.toml loop --corner ff

# Loop closed on behavioural blocks, the first closure
behavioural-loop: build
	$(PYTHON) scripts/spice_run.py --command "$(PYTHON) scripts/behavioural_loop.py" --dir build/behavioural --corner tt

# Block benches at one corner, outside sign-off
benches:
	@mkdir -p build
	for deck in benches/*.sp; do $(PYTHON) scripts/spice_run.py $$deck --corner $(CORNER) > build/$$(basename $$deck .sp).$(CORNER).log || exit 1; done

# Fail when pytest collects nothing or skips a test
unit:
	@mkdir -p build
	@rm -f build/unit.xml
	$(PYTHON) -m pytest -q -rs -p no:cacheprovider tests --junitxml=build/unit.xml
	@grep -Eq '<testsuite [^>]*tests="[1-9]' build/unit.xml || { echo "unit: no test ran" >&2; exit 1; }
	@grep -Eq '<testsuite [^>]*skipped="0"' build/unit.xml || { echo "unit: a test was skipped" >&2; exit 1; }

rtl-test:
	bash tests/rtl/run.sh

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: build unit rtl-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
