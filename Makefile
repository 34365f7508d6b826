PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/weyline.toml
ARRAY_CONFIG := signoff/weyline_array.toml

# a macro run holds about 3 GB, so at most six run at once
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells netlists layout layout-png plots shmoo test clean

# rw50 simulates the extracted array, so the layout is built first
all: cells netlists layout
	signoff sim $(CONFIG) rw50 --corner tt

cells: $(CELL_NETLISTS)

# xschem needs its user folder, and parallel runs need the undo buffer in memory
build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# the generated netlists and stimuli are committed; these rules rewrite them
netlists:
	tclsh netlist/weyline.tcl
	tclsh benches/stimulus.tcl

# Magic reads its console after a script error, so it is given no input
layout:
	rm -f build/layout/weyline_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/weyline_array.tcl < /dev/null
	test -f build/layout/weyline_array.gds

# the pictures in doc/ are committed; this rule redraws them
layout-png: layout
	$${PYTHON_EXE:-python3} layout/picture.py build/layout/weyline_array.gds \
		doc/weyline_array.png doc/weyline_bitcell_layout.png

# the datasheet plots and their records in doc/ are committed; this rule redraws them
plots: cells netlists layout
	$(PYTHON) doc/plots.py

# the model over supply and clock period at tt, ss and ff, about 30 cpu minutes
shmoo:
	$(PYTHON) model/shmoo.py

# the array's own configuration first, then the macro's
test: cells netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run $(ARRAY_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
