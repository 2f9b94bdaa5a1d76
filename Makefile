# sokwl build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sokwl.toml

COLUMN_CONFIG := signoff/wl_driver_column.toml
CELL_CONFIG := signoff/bitcell.toml
ARRAY_CONFIG := signoff/bit_array.toml
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells walking checkerboard unit lock test clean
.DELETE_ON_ERROR:

all: walking

cells: $(NETLISTS)

# Netlist one leaf and keep only its own subcircuit, because signoff
# supplies every other listed cell that the leaf instantiates.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	$(PYTHON) scripts/own_subckt.py $* build/xschem/$*.spice > $@

# Run the walking bench at tt, a few minutes, as a first figure; the
# checkerboard at tt takes about half an hour
walking checkerboard: cells layout
	@mkdir -p build
	signoff sim $(CONFIG) $@ --corner tt --out build/$@_tt > build/$@_tt.log 2>&1 || { tail -20 build/$@_tt.log; exit 1; }
	@grep -oE '(bits_correct|wrong_selects|access_ns|read_energy_pj|write_energy_pj)=[-0-9.e+]+' build/$@_tt.log | grep -c . | grep -qx 5 \
	  || { tail -20 build/$@_tt.log; exit 1; }
	@grep -oE '(bits_correct|wrong_selects|access_ns|read_energy_pj|write_energy_pj)=[-0-9.e+]+' build/$@_tt.log
	@grep -E '^row ' build/$@_tt.log

unit:
	$(PYTHON) -m pytest -q tests

# Run both rule scripts on every drawn block, whose GDS top cell has the
# block's name, and fail if either fails on any block.
DRAWN := wl_driver_column bitcell bit_array

.PHONY: rules
rules: layout
	status=0; \
	for block in $(DRAWN); do \
	  echo "rules on $$block"; \
	  $(PYTHON) rules/latchup.py build/layout/$$block.gds $$block || status=1; \
	  $(PYTHON) rules/wide_metal.py build/layout/$$block.gds $$block || status=1; \
	done; \
	exit $$status

# Draw the driver column, the bitcell and the array in Magic. Magic goes on
# to its prompt after a script error, so the recipe reads no input and checks
# the script's last line. The array places the cell's tile and tie row, which
# the bitcell's script saves beside its GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(DRAWN))

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

build/layout/bit_array.gds: build/layout/bitcell.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^wrote $@' build/layout/$*.log || { tail -20 build/layout/$*.log; rm -f $@; exit 1; }
	@echo "wrote $@"

# Render the layout pictures that the documentation shows; the column's is
# its bottom two rows, at a scale where every device shows
layout-png: doc/wl_driver_column.png doc/bitcell.png

doc/wl_driver_column.png: build/layout/wl_driver_column.gds layout/wl_driver_column_png.py
	CROP_TOP=3.6 WIDTH=1800 klayout -zz -r layout/wl_driver_column_png.py

doc/bitcell.png: build/layout/bitcell.gds layout/bitcell_png.py
	klayout -zz -r layout/bitcell_png.py

# Run each block's shortest bench once at the range crossings, outside CI.
# The shifter benches take the lowest VDDA there, not the 1.32 V of their rows.
CROSSINGS := ss_cold ff_hot_low ss_passives_light ff_passives_heavy
CROSSING_BENCHES := read_snm sense_offset level_shifter shifters read_path_once

.PHONY: crossings
crossings: cells layout
	@mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    at=; case $$bench in level_shifter|shifters) at="--at vdda=1.08";; esac; \
	    echo "crossing $$corner: $$bench $$at"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$at -j $(JOBS) \
	      --out build/crossings/$$corner.$$bench > build/crossings/$$corner.$$bench.log 2>&1 || status=1; \
	    grep -E '^row|^$$bench' build/crossings/$$corner.$$bench.log; \
	  done; \
	done; \
	exit $$status

# Search the input setup and hold times at every corner, outside CI, one
# corner a job (make -j5 timing)
TIMING_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: timing
timing: $(patsubst %,build/timing/%.log,$(TIMING_CORNERS))

build/timing/%.log: benches/input_timing.sp benches/timing.toml cells layout
	@mkdir -p build/timing
	signoff sim benches/timing.toml input_timing --corner $* -j 1 --out build/timing/$* > $@.part 2>&1
	@mv $@.part $@
	@grep '^input_timing' $@

lock:
	signoff lock

# Run every configuration and report the first failure only after all have
# run. The macro starts first, on every core; the three drawn blocks, which
# are short, run one after another beside it on SIDE_JOBS more, and the
# macro's output follows theirs.
SIDE_JOBS ?= 2

test: cells layout unit rules
	signoff validate $(CONFIG)
	signoff validate $(COLUMN_CONFIG)
	signoff validate $(CELL_CONFIG)
	signoff validate $(ARRAY_CONFIG)
	@mkdir -p build
	status=0; \
	signoff run -j $(JOBS) $(CONFIG) > build/macro_run.log 2>&1 & macro=$$!; \
	signoff run -j $(SIDE_JOBS) $(COLUMN_CONFIG) || status=1; \
	signoff run -j $(SIDE_JOBS) $(CELL_CONFIG) || status=1; \
	signoff run -j $(SIDE_JOBS) $(ARRAY_CONFIG) || status=1; \
	wait $$macro || status=1; \
	cat build/macro_run.log; \
	exit $$status

clean:
	rm -rf build

# Regenerate the datasheet's results table and plots from signoff out folders,
# for example those of the last CI run
MACRO_OUT ?= build/signoff/sokwl
COLUMN_OUT ?= build/signoff/wl_driver_column
CELL_OUT ?= build/signoff/bitcell
ARRAY_OUT ?= build/signoff/bit_array
DATASHEET_RUN ?= signoff run in $(MACRO_OUT)

.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet_tables.py $(MACRO_OUT) $(COLUMN_OUT) --run "$(DATASHEET_RUN)" \
	    --drawn signoff/bitcell.toml $(CELL_OUT) --drawn signoff/bit_array.toml $(ARRAY_OUT)
	$(PYTHON) scripts/datasheet_plots.py $(MACRO_OUT) --run "$(DATASHEET_RUN)"

# Time the decoder path and measure its devices at tt and ss_cold, outside CI
DECODER_CORNERS := tt ss_cold

.PHONY: decoder
decoder: $(patsubst %,build/decoder/%.log,$(DECODER_CORNERS))

build/decoder/%.log: benches/decoder_path.sp benches/decoder.toml cells layout
	@mkdir -p build/decoder
	signoff sim benches/decoder.toml decoder_path --corner $* -j 1 --out build/decoder/$* > $@.part 2>&1
	@mv $@.part $@
	@grep -E '^(clock|row[01]|cg|ion)_' build/decoder/$*/spec/decoder_path/*/run.log
