# okaskew
PYTHON   ?= python3
CONFIG   := signoff/okaskew.toml
CORNER   ?= tt
BUILD    := build

.PHONY: setup build rtl sizing unit rtl-test test signoff pending plots \
        loop model tree acquire line pd rxpair rxhold logic div8 div8-crossings model-sweep clean

# Tools and Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Build from source
build: rtl

rtl: $(BUILD)/rtl/okaskew_ctrl.vvp

$(BUILD)/rtl/okaskew_ctrl.vvp: rtl/*.sv benches/ctrl_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s ctrl_cosim rtl/*.sv benches/ctrl_cosim.sv

sizing:
	$(PYTHON) sizing/tables.py

# Tests
unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# signoff runs at most JOBS benches side by side: eight memory-heavy kit decks at once (2 to 5 GB
# each) read more CPU for the same run than four (the loop's tt transistor run: 1546 s in the CI
# run by hand of commit af157f2, 1284 s by hand beside six others)
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

test: build unit rtl-test
	@status=0; signoff run -j $(JOBS) $(CONFIG) || status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The datasheet's plots, from the run folders of the last signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/okaskew "$(RUN)"

# Benches, one corner (CORNER=tt by default)
line pd rxpair rxhold logic model tree div8:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The closed loop as its two runs (the model's settling, then transistors from lock), in CI at
# tt, ss_hot and ff_cold
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The acquisition from reset on the whole deck: outside CI until the two-step TDC
# deck fits (design review A3). signoff lays out the corner's models and cells
# (the loop bench stops at once), then acquire.py runs on them.
acquire:
	-OKASKEW_FILES_ONLY=1 signoff sim $(CONFIG) loop --corner $(CORNER) >/dev/null; \
	  dir=build/signoff/okaskew.sim.loop/spec/loop/$(CORNER); \
	  SIGNOFF_DIR=$$dir/acquire SIGNOFF_CORNER=$(CORNER) SIGNOFF_HEADER=$$dir/header.spice \
	  SIGNOFF_NETLIST=$$dir/cells.spice $(PYTHON) benches/acquire.py

# div8 once at 400 and 800 MHz at each corner (the row's own temperature, -40 C, replaced
# where the corner's is not) and at the crossings of the specification's ranges:
# slow and cold (the row div8_slow_cold), fast and hot at low supply, and passives against
# transistors (the header's res and cap files swapped in a copy). Outside CI.
DIV8_RUNS := $(CURDIR)/build/signoff/okaskew.sim.div8/spec/div8
div8-crossings:
	signoff sim $(CONFIG) div8 --corner tt --at temp=27
	signoff sim $(CONFIG) div8 --corner ss_hot --at temp=125
	signoff sim $(CONFIG) div8 --corner ff_cold --at temp=-40
	signoff sim $(CONFIG) div8 --corner ff_cold --at temp=125 --at vdd=1.71
	@for f in 400000000.0 800000000.0; do \
	  dir=$$(echo $(DIV8_RUNS)/ff_cold_freq_$${f}_temp_125*); \
	  sed -e 's/_low/_high/g' $$dir/header.spice > $$dir/passives_high.spice; \
	  echo "ff, 1.71 V, 125 C, res and cap high, $$f Hz:"; \
	  SIGNOFF_DIR=$$dir/passives_high SIGNOFF_HEADER=$$dir/passives_high.spice SIGNOFF_NETLIST=$$dir/cells.spice \
	    SIGNOFF_CORNER=ff_cold SIGNOFF_VDD=1.71 SIGNOFF_TEMP=125 SIGNOFF_FREQ=$$f $(PYTHON) benches/div8.py || exit 1; done
	signoff sim $(CONFIG) div8 --corner ss_hot
	@for f in 400000000.0 800000000.0; do \
	  dir=$$(echo $(DIV8_RUNS)/ss_hot_freq_$${f}_temp_-40*); \
	  sed -e 's/_high/_low/g' $$dir/header.spice > $$dir/passives_low.spice; \
	  echo "ss, 1.71 V, -40 C, res and cap low, $$f Hz:"; \
	  SIGNOFF_DIR=$$dir/passives_low SIGNOFF_HEADER=$$dir/passives_low.spice SIGNOFF_NETLIST=$$dir/cells.spice \
	    SIGNOFF_CORNER=ss_hot SIGNOFF_VDD=1.71 SIGNOFF_TEMP=-40 SIGNOFF_FREQ=$$f $(PYTHON) benches/div8.py || exit 1; done

# The model's lock-time sweep (9 frequencies by 64 phases and every decode boundary) on a
# blocks file; BLOCKS defaults to the hand-written example at the corner
BLOCKS ?= tests/cases/blocks_$(CORNER).json
model-sweep:
	@mkdir -p $(BUILD)/model
	$(PYTHON) -m model.run --sweep --corner $(CORNER) --blocks $(BLOCKS) \
	  --workdir $(BUILD)/model/sweep_$(CORNER) --json $(BUILD)/model/sweep_$(CORNER).json

clean:
	rm -rf $(BUILD)
