# 2.4 GHz receive front end

CELLS := lna_balun bias_gen lo_buffer mixer bb_amp
NETLISTS := $(CELLS:%=build/netlists/%.spice)
DRAWN := lna_balun bias_gen lo_buffer mixer bb_amp
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
export PDK := ihp-sg13g2
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout extracted pictures floorplan sim linearity leakage test unit signoff datasheet clean

all: netlists layout extracted

netlists: $(NETLISTS)

# Netlist each leaf as a real subcircuit; xschem needs its own folder under HOME
build/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw each core cell with Magic, then add the resistor markers it leaves out
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/mark_resistors.py
	@mkdir -p build/layout/$*
	rm -f build/layout/$*/*.mag build/layout/$*/$*.gds
	cd build/layout/$* && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "Magic wrote no $*.gds"; exit 1; }
	$(KLAYOUT_PYTHON) layout/mark_resistors.py build/layout/$*/$*.gds $@

# Draw the pictures of the drawn cells in doc/
pictures: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout doc

# Print the wire lengths and loads between the drawn cells in the chain's floor plan
floorplan: layout
	$(PYTHON) layout/floorplan.py build/layout

# Extract the drawn cells, then merge the fingers of each schematic instance into one device line
# Magic gives one device per finger, which made the tt chain transient take 24.8 CPU minutes against
# about 4 merged. The merge keeps every extracted capacitor, the junction areas and perimeters of every
# finger, and one mismatch draw for each schematic instance.
extracted: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds build/netlists/%.spice layout/merge_fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/netlists/$*.spice $@

# Run the chain at one corner and print its figures, with the elapsed time every 30 s
sim: netlists layout extracted
	@echo "Running the chain bench at $(CORNER): a 125 ns transient of the whole receiver in its package, one thread,"
	@echo "about 4 CPU minutes at tt, with $(DRAWN) from their extracted layouts."
	@echo "cg_db, power_mw, offset_lo_mv, lo_leakage_dbm and vdd_lo_ripple_mv print when it ends."
	@signoff sim signoff/rxfe.toml chain --corner $(CORNER) -j 1 & job=$$!; seconds=0; \
	while kill -0 $$job 2>/dev/null; do \
	  sleep 1; seconds=$$((seconds + 1)); \
	  if [ $$((seconds % 30)) -eq 0 ]; then echo "  chain at $(CORNER): $$seconds s"; fi; \
	done; wait $$job

# Measure the chain's IIP3 with two tones at tt beside the model's, and record it, failures too
linearity: netlists layout extracted
	@echo "Running the two-tone chain at tt: a 250 ns transient of the whole receiver and the model's block runs,"
	@echo "one thread, about 10 minutes of CPU with the drawn core. doc/linearity.rst is written when it ends."
	@mkdir -p build
	@{ signoff sim signoff/rxfe.toml linearity --corner tt --samples 0 --out build/linearity -j 1; \
	  echo $$? > build/linearity.status; } 2>&1 | tee build/linearity.log
	$(PYTHON) benches/model_bench.py report --folder build/linearity --status $$(cat build/linearity.status) --target doc/linearity.rst

# Take the four LO harmonics at the antenna from fixed-seed mismatch samples at tt, outside CI, and record them
# signoff sim takes 2 samples or more; LEAKAGE_JOBS runs that many transients at once, each on one thread
LEAKAGE_SAMPLES ?= 5
LEAKAGE_JOBS ?= 1
leakage: netlists layout extracted
	@echo "Running the emission bench at tt, nominal and on $(LEAKAGE_SAMPLES) mismatch samples: one short transient each,"
	@echo "about 1 minute of CPU each. doc/leakage.rst is written when they end."
	@mkdir -p build
	$(PYTHON) benches/leakage.py made
	@{ signoff sim benches/leakage.toml emission --corner tt --samples $(LEAKAGE_SAMPLES) --out build/leakage -j $(LEAKAGE_JOBS); \
	  echo $$? > build/leakage.status; } 2>&1 | tee build/leakage.log
	$(PYTHON) benches/leakage.py report --status $$(cat build/leakage.status)

unit:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, then show what stays open
signoff: netlists layout extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Plot and tabulate the runs that make signoff left, for doc/datasheet.rst
RUN_NAME ?= the signoff run at commit $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff --name "$(RUN_NAME)"

test: unit signoff

clean:
	rm -rf build
