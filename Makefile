SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist channel pytest test lane lane-short model-plots clean

all: netlist

# MAIN JOB
# The typical lane on the long channel, with its figures.
lane: netlist
	signoff sim signoff/lane.toml lane --corner tt --out build/lane-tt

lane-short: netlist
	LANE_CHANNEL=short signoff sim signoff/lane.toml lane --corner tt --out build/lane-short

# MODEL AND TRAINING PLOTS
# The statistical eye, the bathtub and the training trace at tt, from the characterisation
# that the model bench leaves in its run folder.
MODEL_RUN := build/model-tt
MODEL_CHAR := $(MODEL_RUN)/spec/model/tt/char
model-plots: netlist
	signoff sim signoff/lane.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) -m model.plot --char $(MODEL_CHAR) --out doc/plots
	$(PYTHON) -m logic.plot_trace --char $(MODEL_CHAR) --work build/trace

# TESTS
# pytest runs beside signoff, whose lanes set the wall time; its log is printed once both are
# done, then signoff's verdict again as the last line, and either one failing fails the target.
test: netlist
	@mkdir -p build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pytest_pid=$$!; \
	signoff run signoff/lane.toml | tee build/signoff.log; signoff_status=$${PIPESTATUS[0]}; \
	wait $$pytest_pid; pytest_status=$$?; \
	cat build/pytest.log; tail -n 1 build/signoff.log; \
	test $$signoff_status -eq 0 && test $$pytest_status -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

# CHANNELS
# The channel netlists are generated and committed; tests/test_channel.py makes them again and compares.
channel:
	$(PYTHON) channel/rlgc.py
	$(PYTHON) channel/plot_loss.py

# NETLISTS
# xschem runs started together need their own undo store, or some exit with no netlist.
# A cell's netlist also holds its sub-schematics, so every netlist follows every drawing.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

clean:
	rm -rf build
