# okaskew
PYTHON   ?= python3
CONFIG   := signoff/okaskew.toml
CORNER   ?= tt
BUILD    := build

.PHONY: setup build rtl sizing unit rtl-test test signoff pending plots \
        loop model tree acquire line pd rxpair rxhold logic model-sweep clean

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
line pd rxpair rxhold logic model tree:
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

# The model's lock-time sweep (9 frequencies by 64 phases and every decode boundary) on a
# blocks file; BLOCKS defaults to the hand-written example at the corner
BLOCKS ?= tests/cases/blocks_$(CORNER).json
model-sweep:
	@mkdir -p $(BUILD)/model
	$(PYTHON) -m model.run --sweep --corner $(CORNER) --blocks $(BLOCKS) \
	  --workdir $(BUILD)/model/sweep_$(CORNER) --json $(BUILD)/model/sweep_$(CORNER).json

clean:
	rm -rf $(BUILD)
