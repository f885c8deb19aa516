# Netlists, tests and sign-off of the five-level sigma-delta modulator

# Python packages live in a virtual environment under build/, because a system Python refuses pip
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEM ?= xschem
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlist symbols layout extract layout-png test signoff modulator dac-levels crossings sweep clean

all: netlist

netlist: $(NETLISTS)

# xschem keeps its history under HOME, and several netlists may start at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -q -x -n -s --rcfile xschem/xschemrc -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

# A symbol fixes its cell's port order, which every instance relies on, and xschem's make_symbol
# orders the pins by their place on the sheet. So only a missing symbol is drawn; the drawn sheets
# of halfref_ota, ota_int1, ota_int2, bias_gen and the comparator would give another order.
symbols:
	@mkdir -p "$(HOME)/.xschem"
	for cell in $(CELLS); do \
	  [ -f xschem/$$cell.sym ] && continue; \
	  $(XSCHEM) -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    --command 'xschem make_symbol' xschem/$$cell.sch || exit 1; \
	done

# Layout of the half-reference generator, drawn by Magic from layout/*.tcl.
# Every run starts from an empty build/layout, because the scripts share device cells.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := halfref_core halfref_ota halfref

layout: build/layout/.done

build/layout/.done: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build
	for cell in $(LAYOUTS); do \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/$$cell.magic.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/$$cell.magic.log; exit 1; }; \
	done
	touch $@

# The generator's netlist for simulation: Magic's extraction through the sign-off tool (its wiring
# capacitance and net names), with the parallel fingers of each transistor merged into one device of
# nf fingers, which ngspice evaluates once in place of once a finger
extract: build/pex/halfref.spice

# The tool's match names the nets after the schematic, so a schematic change extracts again too
build/pex/halfref.spice: build/layout/.done layout/extract.toml sdm/fingers.py spice/halfref.sp \
  build/xschem/halfref_ota.spice build/xschem/halfref_core.spice | deps
	signoff extract layout/extract.toml halfref
	@mkdir -p build/pex
	$(PYTHON) -m sdm.fingers build/extracted/halfref.spice $@

# Pictures of the drawn cells for the layout note
layout-png: layout
	for cell in $(LAYOUTS); do \
	  klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

deps: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

test: deps netlist
	$(PYTHON) -m pytest -q tests

signoff: deps netlist extract
	signoff run signoff/modulator.toml

# Typical whole-modulator run in fast mode
modulator: deps netlist extract
	signoff sim signoff/modulator.toml modulator --corner tt --at lp=0

# The DAC level rows (dac_levels, dac_linearity) at the three corners in both modes, outside CI;
# the output, misses included, goes to build/dac_levels.log and its figures to the modulator note
dac-levels: deps netlist extract
	@mkdir -p build
	signoff sim benches/design.toml dac_levels --corner tt,ss_cold,ff_hot --at lp=0,1 \
	  --out build/dac_levels 2>&1 | tee build/dac_levels.log

# Shortest bench of each block at the crossings of the specification's ranges, outside CI.
# Each crossing is a corner of signoff or of benches/design.toml, moved in supply and temperature.
# The sequencer is on vccd alone, so its bench takes vccd and not vdd.
CROSSING_BENCHES := halfref_ota ota1 ota2 startup halfref dac_levels
CROSSINGS := \
  slow_hot:ss_cold:1.62:85 \
  slow_cold_high_supply:ss_cold:1.98:-40 \
  fast_hot_low_supply:ff_hot:1.62:85 \
  ss_passives_low_cold:ss_passives_low_cold:1.62:-40 \
  ff_passives_high_hot:ff_passives_high_hot:1.98:85
CROSSING_CORES ?= 6

crossings: netlist extract
	@mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : ' '); \
	  echo "== $$1: signoff sim benches/design.toml $(CROSSING_BENCHES) --corner $$2 --at vdd=$$3 --at vccd=$$3 --at temp=$$4 --at lp=0,1"; \
	  signoff sim benches/design.toml $(CROSSING_BENCHES) --corner $$2 --at vdd=$$3 --at vccd=$$3 \
	    --at temp=$$4 --at lp=0,1 -j $(CROSSING_CORES) --out build/crossings/$$1 | tee build/crossings/$$1.log; \
	  echo "== $$1: signoff sim benches/design.toml sequencer --corner $$2 --at vccd=$$3 --at temp=$$4"; \
	  signoff sim benches/design.toml sequencer --corner $$2 --at vccd=$$3 --at temp=$$4 \
	    --out build/crossings/$$1_sequencer | tee build/crossings/$$1_sequencer.log; \
	done

# Model against input level and a 2^16-sample spectrum of each mode, at tt, outside CI.
# The block decks run first on the schematics (generator included); SWEEP_PARAMS names the folder
# of a model bench run to take its parameter files instead.
SWEEP_PARAMS ?=

sweep: deps netlist
	$(PYTHON) -m sdm.model_sweep $(if $(SWEEP_PARAMS),--params-dir $(SWEEP_PARAMS)) | tee build/sweep.log

clean:
	rm -rf build

# Sinc3 decimator: Icarus testbench and reset test, then the OpenROAD flow on sky130hd
.PHONY: decimator flow

decimator: extract
	signoff sim signoff/modulator.toml decimator

flow: extract
	signoff sim signoff/modulator.toml flow
