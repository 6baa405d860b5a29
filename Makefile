# tdsense build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LOGIC := logic/tdsense_ctrl.sv logic/tdsense_ctrl_cosim.sv

.PHONY: all netlists logic layout extract sim test headroom crossed accuracy clean

all: netlists logic layout extract

netlists: $(NETLISTS)

# netlist one leaf schematic with its top as a subcircuit
build/xschem/%.spice: xschem/%.sch | build/xschem
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	test -s $@

logic: build/ctrl.vvp build/ctrl_charge.vvp

build/ctrl.vvp: $(LOGIC) | build
	iverilog -g2012 -o $@ $(LOGIC)

# controller for the charge bench: int_rst for 8 slots, and no end of conversion within the run
build/ctrl_charge.vvp: $(LOGIC) | build
	iverilog -g2012 -Ptdsense_ctrl_cosim.SETTLE_SLOTS=8 -Ptdsense_ctrl_cosim.PERIODS=1000 -o $@ $(LOGIC)

layout: build/gds/core.gds

# draw the core from its netlists, and its picture for the docs. The kit's PCells write and delete a
# file of a fixed name in TMPDIR, so each run gets a folder of its own.
build/gds/core.gds: layout/core.py spice/core.spice build/xschem/transconductor.spice build/xschem/demodulator.spice
	mkdir -p build/gds
	temporary=$$(mktemp -d) && TMPDIR=$$temporary KLAYOUT_PATH=$(KLAYOUT_PATH) \
		klayout -zz -rd gds=$@ -rd png=doc/core_layout.png -r layout/core.py; \
		status=$$?; rm -rf $$temporary; exit $$status

extract: build/extracted/core_merged.spice

# Magic's extraction gives one transistor a finger, which doubles the cost of every time point of a
# conversion; the benches take the same netlist with each set of equal parallel fingers as one
# transistor of m copies, which the model evaluates once
build/extracted/core_merged.spice: build/gds/core.gds scripts/merge_fingers.py
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice $@

build build/xschem:
	mkdir -p $@

# conversion at the typical corner
sim: all
	signoff sim signoff/tdsense.toml conversion --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

# margins of the signal-path devices at the sign-off and crossed corners, into doc/headroom.md
headroom: all
	cd scripts && $(PYTHON) headroom_table.py

# rows of the readout's blocks at the crossed corners, into doc/crossed.md
crossed: all
	cd scripts && $(PYTHON) crossed_table.py

# one conversion at the bench's tolerances against one at reltol 1e-4 and xtrtol 1, at tt
accuracy: all
	cd scripts && $(PYTHON) accuracy_check.py

# readout phase law from charge runs at tt at -40, 25 and 125 C, into scripts/readout_law.txt and doc/readout_law.md
.PHONY: readout-law charge-precision
readout-law: all
	cd scripts && $(PYTHON) readout_law.py

# one charge run at the bench's tolerances against one at reltol 1e-4, at tt, into doc/charge_precision.md
charge-precision: all
	cd scripts && $(PYTHON) charge_precision.py

# controller benches outside signoff: Icarus around the model, and the OpenROAD flow into build/flow
.PHONY: logic-bench flow
logic-bench:
	$(PYTHON) scripts/logic_bench.py

flow:
	$(PYTHON) scripts/flow_bench.py

# datasheet tables and plots from the last make test, with the lag sweep on both core netlists
.PHONY: datasheet
datasheet: all
	signoff sim benches/datasheet.toml lag_sweep --corner tt --out build/datasheet/extracted
	signoff sim benches/datasheet.toml lag_sweep --corner tt --schematic --out build/datasheet/schematic
	cd scripts && $(PYTHON) datasheet.py

clean:
	rm -rf build

# linearity and long bitstream spectrum of the real-number model, into doc/model_records.md and build/model/
.PHONY: model-records
model-records:
	$(PYTHON) scripts/model_records.py
