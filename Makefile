PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := $(CURDIR)/build

CELLS := bias gm_classab mixer_quad mixer_quad_aux test_injector ota_main ota_aux ota_summer weight_dac cds_sampler strongarm
CELL_NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all cells test unit signoff demo clean layout extracted

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cells layout extracted

unit:
	python3 -m unittest discover -s tests -v

# every configuration runs whole; OPEN passes only while its misses are listed
signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: all unit test-cal-loop signoff

demo: all
	signoff sim signoff/ftnc_rx.toml selfcal gain --corner tt

cells: $(CELL_NETLISTS) build/cells/rf_core.spice

# the drawn core's schematic, flat and named as its extraction names nets
CORE_CELLS := gm_classab mixer_quad mixer_quad_aux test_injector
build/cells/rf_core.spice: netlist/rf_core.spice netlist/flatten.py $(patsubst %,build/cells/%.spice,$(CORE_CELLS))
	python3 netlist/flatten.py --top rf_core netlist/rf_core.spice $(patsubst %,build/cells/%.spice,$(CORE_CELLS)) > $@ || (rm -f $@; false)

# xschem leaves a netlist behind even when a symbol is missing, so check its log too
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(BUILD)/cells $< > build/cells/$*.log 2>&1
	@! grep -qi "error\|not found\|cannot" build/cells/$*.log || (cat build/cells/$*.log; rm -f $@; false)
	@! grep -q "IS MISSING" $@ || (grep "IS MISSING" $@; rm -f $@; false)
	@grep -q "^\.subckt $* " $@ || (echo "$@: no .subckt $*"; rm -f $@; false)

clean:
	rm -rf build

# LAYOUT
# Magic draws the RF core from the kit's device generators. The script exits
# non-zero and leaves no GDS when a step fails.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/rf_core.gds

build/gds/rf_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rf_core.tcl < /dev/null > build/gds/rf_core.log 2>&1 \
		|| (cat build/gds/rf_core.log; false)
	@test -s $@ || (cat build/gds/rf_core.log; false)

# Magic's extraction has a transistor a finger, which costs the receiver's
# transients about three times the time, so each drawn device's fingers are
# merged back into one multi-finger device; every capacitor stays.
extracted: build/extracted/rf_core_merged.spice

build/extracted/rf_core_merged.spice: build/gds/rf_core.gds build/cells/rf_core.spice netlist/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml rf_core > build/gds/rf_core_extract.log 2>&1 || (cat build/gds/rf_core_extract.log; false)
	python3 netlist/merge_fingers.py build/extracted/rf_core.spice > $@ || (rm -f $@; false)

# CONTROLLER BEGIN
.PHONY: controller test-cal-loop

all: controller

controller: build/rtl/ftnc_cal.vvp

build/rtl/ftnc_cal.vvp: rtl/ftnc_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ftnc_cal -o $@ $<

test-cal-loop: build/cells/cds_sampler.spice build/cells/strongarm.spice controller
	tests/run_cal_loop.sh tt $(CAL_LOOP_DIR)
# CONTROLLER END

# RECORDS
# Sweeps too long for CI, written to doc/ with the commit that made them.
.PHONY: convergence crossed loop_steps blocker_drift

convergence: all
	python3 records/record.py convergence

crossed: all
	python3 records/record.py crossed

# the plot needs matplotlib (records/requirements.txt)
loop_steps: all
	python3 -m pip install --quiet --disable-pip-version-check -r records/requirements.txt
	python3 records/record.py loop_steps

blocker_drift: all
	signoff sim records/blocker_drift.toml blocker_drift --samples 0

# LAYOUT PICTURE
# LAYOUT_GDS=build/gds/OTHER.gds LAYOUT_PNG=... draws another cell the same way
.PHONY: layout-png

LAYOUT_GDS ?= build/gds/rf_core.gds
LAYOUT_PNG ?= doc/rf_core_layout.png

layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG)
