# okaskew
PYTHON   ?= python3
CONFIG   := signoff/okaskew.toml
CORNER   ?= tt
BUILD    := build

.PHONY: setup build rtl sizing unit rtl-test test signoff pending plots \
        loop acquire line pd rxpair rxhold logic tree clean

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

test: build unit rtl-test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The datasheet's plots, from the run folders of the last signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/okaskew "$(RUN)"

# Benches, one corner (CORNER=tt by default)
line pd rxpair rxhold logic tree:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The closed loop, in CI at tt, ss_hot and ff_cold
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

clean:
	rm -rf $(BUILD)
