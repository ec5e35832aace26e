# cinch-quad build
PYTHON ?= .venv/bin/python
WIRE ?= 1
XSCHEM ?= xschem

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))
SCHEMATIC := $(CELLS:%=build/schematic/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.sp) $(LEVELS:%=build/netlist/%.sp)

.PHONY: all setup netlists test bias hold hold-release loop loop-whole ring supply power model blocks noise phase-noise-plot behavioural model_kat signoff clean lint synth logic crossings signoff-wire2 seeds powerdown ring-escape ring-restart merge-check bias-groups flow flow-clean layout-plot pump-check ring-check trims detector

all: netlists

# python environment for benches, model and tests
setup: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS) build/netlist/wire_factor

# a change of WIRE must rebuild every netlist
build/netlist/wire_factor: FORCE
	@mkdir -p $(@D)
	@echo $(WIRE) | cmp -s - $@ || echo $(WIRE) > $@

build/schematic/%.spice: cells/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $(@F) $<
	@test -s $@

build/netlist/%.sp: build/schematic/%.spice tools/wireload.py build/netlist/wire_factor
	$(PYTHON) tools/wireload.py --factor $(WIRE) $< $@

build/netlist/%.sp: spice/%.sp tools/wireload.py build/netlist/wire_factor
	$(PYTHON) tools/wireload.py --factor $(WIRE) $< $@

test: setup netlists
	$(PYTHON) -m pytest -q tests

# closed loop at tt by the two-run method, as sign-off runs it
loop: setup netlists
	$(PYTHON) benches/loop.py

# the whole loop on transistors for 400 ns at tt, with the lock transient plotted
loop-whole: setup netlists
	@mkdir -p doc/plots
	$(PYTHON) benches/loop.py --whole --plot doc/plots/lock_transient_tt.png

ring supply power model: setup netlists
	$(PYTHON) benches/$@.py

# block characterisation at every sign-off corner, outside sign-off
BLOCK_CORNERS := tt ss_hot ff_cold

blocks: setup netlists
	for script in loop cp pfd divider hold powerdown; do $(PYTHON) benches/blocks/$${script}_char.py || exit 1; done
	for corner in $(BLOCK_CORNERS); do \
	    $(PYTHON) benches/blocks/qbuf_char.py --corner $$corner || exit 1; \
	    $(PYTHON) benches/blocks/qdet_char.py --corner $$corner || exit 1; \
	done

# the trims measured in place and the detector's null over eight parts, one corner after another
trims detector: setup netlists
	for corner in $(BLOCK_CORNERS); do signoff sim signoff/cinch_quad.toml $@ --corner $$corner || exit 1; done

# replica OTA tail headroom at the sign-off corners and the slow-cold crossing
bias: setup netlists
	$(PYTHON) benches/blocks/bias_char.py

# the ring started from both common-mode latched states at bands 0, 6 and 15, outside CI
ring-escape: setup netlists
	$(PYTHON) benches/blocks/ring_escape.py --corner $(BLOCK_CORNERS)

# the ring started latched and taken through the restart's power-down, outside CI
ring-restart: setup netlists
	$(PYTHON) benches/blocks/ring_restart.py --corner $(BLOCK_CORNERS)

# each replica bias group's move of vnb and vpb, and its share at its instance count
bias-groups: setup netlists
	$(PYTHON) benches/blocks/bias_groups.py --corner $(BLOCK_CORNERS)

# vctrl hold switch at tt, ss_hot and ff_cold
hold: setup netlists
	$(PYTHON) benches/blocks/hold_char.py

# hold released from the searched band into lock, against the model, at tt, ss_hot and ff_cold in turn
hold-release: setup netlists
	$(PYTHON) benches/hold_release.py

# pump and hold switch supply currents with pd low and high, at tt, ss_hot and ff_cold
powerdown: setup netlists
	$(PYTHON) benches/blocks/powerdown_char.py

# ring ISF and phase noise, pump noise, at tt, ss_hot and ff_cold
noise: setup netlists
	$(PYTHON) benches/noise_char.py

# the model bench at tt, with the worst channel's phase noise by source plotted
phase-noise-plot: setup netlists
	@mkdir -p doc/plots
	$(PYTHON) benches/model.py --plot doc/plots/phase_noise_tt.png

behavioural: setup
	$(PYTHON) benches/behavioural/loop.py

# known-answer loop of the model against the continuous-time analysis
model_kat: setup
	$(PYTHON) benches/model_kat.py

# logic: lint, synthesis without latches, cocotb cases and the reset test
RTL := $(wildcard rtl/*.sv)

lint:
	verilator --lint-only -Wall --top-module cinch_quad_logic $(RTL)

synth: build/logic/synth.json

# a latch fails the target through select -assert-none
SYNTH_SCRIPT = read_slang $(RTL) --top cinch_quad_logic; synth -top cinch_quad_logic; \
    select -assert-none t:$$*latch* t:$$*LATCH*; tee -o build/logic/stat.txt stat; write_json $@

build/logic/synth.json: $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p '$(SYNTH_SCRIPT)'

logic: setup lint synth
	$(PYTHON) benches/logic.py

# the logic through the stock OpenROAD flow on asap7, then its power at tt from the routed result;
# a change of the RTL, the constraints or the settings reruns it from synthesis
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= $(shell nproc)
FLOW_WORK := build/flow
FLOW_RESULT := $(FLOW_WORK)/results/asap7/cinch_quad_logic/base
FLOW_MAKE = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
    WORK_HOME=$(CURDIR)/$(FLOW_WORK) PROJECT_ROOT=$(CURDIR) NUM_CORES=$(FLOW_CORES)

flow: $(FLOW_WORK)/done

$(FLOW_WORK)/done: $(RTL) flow/config.mk flow/constraint.sdc flow/power.tcl
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(FLOW_MAKE) > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	$(FLOW_MAKE) run RUN_SCRIPT=$(CURDIR)/flow/power.tcl RUN_LOG_NAME_STEM=power_tt > $(FLOW_WORK)/power.log 2>&1 \
	    || { tail -n 20 $(FLOW_WORK)/power.log; exit 1; }
	touch $@

flow-clean:
	rm -rf $(FLOW_WORK)

# the routed logic's metals, M1 to M5
PYTHON_EXE ?= python3

layout-plot: flow
	@mkdir -p doc/plots
	$(PYTHON_EXE) tools/layout_png.py $(FLOW_RESULT)/6_final.gds $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp \
	    doc/plots/logic_layout.png --size 480

# held pump current at each corner against its design value
pump-check: setup netlists
	$(PYTHON) benches/blocks/pump_check.py --corner $(BLOCK_CORNERS)

ring-check: setup netlists
	$(PYTHON) benches/blocks/ring_check.py --corner $(BLOCK_CORNERS)

signoff: setup netlists
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; \
	done

# the three seed benches at 50 seeds and every corner, outside CI; figures in build/runs/seeds
SEEDS ?= 50

seeds: setup netlists
	$(PYTHON) benches/seeds_sweep.py --seeds $(SEEDS)

# the ring seed bench merged and with every instance, on cells regrouped to 16 instances a group
merge-check: setup netlists
	$(PYTHON) benches/merge_check.py --seeds 16 --corner tt ff_cold

# the crossings' own corners, outside CI (tools/crossings_config.py)
crossings: setup netlists
	$(PYTHON) tools/crossings_config.py build/crossings/cinch_quad_crossings.toml
	signoff run build/crossings/cinch_quad_crossings.toml --out build/signoff/crossings

# every wire load doubled, outside CI; the netlists go back to WIRE=1 after the run
signoff-wire2: setup
	$(MAKE) netlists WIRE=2
	signoff run signoff/cinch_quad.toml --out build/signoff/wire2; status=$$?; \
	    $(MAKE) netlists WIRE=1; exit $$status

clean:
	rm -rf build

FORCE:
