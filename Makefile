# sokwl build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sokwl.toml

# Leave two cores idle on a larger machine. With eight runs side by side on
# eight cores, the tt checkerboard took 59.7 minutes against its 60-minute
# limit, and about 30 with fewer runs beside it.
CORES := $(shell nproc)
JOBS ?= $(shell if [ $(CORES) -gt 4 ]; then echo $$(( $(CORES) - 2 )); else echo $(CORES); fi)

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells checkerboard unit lock test clean
.DELETE_ON_ERROR:

all: checkerboard

cells: $(NETLISTS)

# Netlist one leaf and keep only its own subcircuit, because signoff
# supplies every other listed cell that the leaf instantiates.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	$(PYTHON) scripts/own_subckt.py $* build/xschem/$*.spice > $@

checkerboard: cells
	signoff sim $(CONFIG) checkerboard --corner tt | tee build/checkerboard_tt.log
	@grep -E 'bits_correct|access_ns|energy_pj' build/checkerboard_tt.log > /dev/null

unit:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

test: cells unit
	signoff validate $(CONFIG)
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
