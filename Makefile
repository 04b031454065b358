SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist channel pytest test lane lane-short model-plots crossed clean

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

# CROSSED CORNERS
# Each block's shortest bench once at the crossings of sweeps/crossed.toml, three at a time.
# Outside CI. A run's log, CPU seconds and exit status sit beside its folder.
CROSSED_CONFIG := sweeps/crossed.toml
CROSSED_CORNERS := fast_hot_low slow_cold_high slow_rc_fast fast_rc_slow
CROSSED_BENCHES := oplimit offset ctle_settle dfe_timing clock demux c2c ctle_boost vga_gain bias return_loss dcpath
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_BENCHES:%=build/crossed/$(corner)/%.status))

# offset runs once without mismatch, since its row's 20 samples are a typical-corner statistic
CROSSED_FLAGS_offset := --samples 0

crossed: netlist
	rm -f $(CROSSED_RUNS)
	$(MAKE) -j3 $(CROSSED_RUNS)
	@grep -H . $(CROSSED_RUNS) | grep -v ':0$$' || echo "every crossed run exited 0"
	@grep -h -E '^row .*(missed|not measured)' $(CROSSED_RUNS:.status=.log) || true

build/crossed/%.status:
	@mkdir -p $(@D)
	/usr/bin/time -f '%U %S' -o build/crossed/$*.cpu \
	  signoff sim -j 1 $(CROSSED_CONFIG) $(*F) --corner $(*D) $(CROSSED_FLAGS_$(*F)) \
	  --out build/crossed/$* > build/crossed/$*.log 2>&1; echo $$? > $@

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
