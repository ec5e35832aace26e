# cinch-quad build
PYTHON ?= .venv/bin/python
WIRE ?= 1
XSCHEM ?= xschem

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))
SCHEMATIC := $(CELLS:%=build/schematic/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.sp) $(LEVELS:%=build/netlist/%.sp)

.PHONY: all netlists test clean

all: netlists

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

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

FORCE:
