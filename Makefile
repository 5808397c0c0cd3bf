# ==============================================================================
# Makefile    build and sign-off of bhaws designs
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TOOL     := lib/bhaws/bhaws.tcl lib/bhaws/pkgIndex.tcl $(wildcard lib/bhaws/*.tcl)
PARAMS   := design/ifamp/ifamp_params.tcl

# device tables of every device at every corner of the limits files
LUT_DEVICES := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8
LUT_CORNERS := tt ss_hot ff_cold
LUT_FILES   := $(foreach device,$(LUT_DEVICES),$(foreach corner,$(LUT_CORNERS),lut/$(device)/$(corner).tsv))

.PHONY: all check test signoff views benchmark clean

all: build/ifamp/ifamp.spice build/layout/ifamp.gds $(LUT_FILES)

# ------------------------------------------------------------------------------
# device tables
# ------------------------------------------------------------------------------

# One call builds every table, one ngspice process per device and corner.
$(LUT_FILES) &: lib/bhaws/lut.tcl lib/bhaws/ngspice.tcl lib/bhaws/limits.tcl $(wildcard signoff/*.limits.toml)
	bin/bhaws lut build -device {$(LUT_DEVICES)} -corners {$(LUT_CORNERS)}

# ------------------------------------------------------------------------------
# schematic and netlist
# ------------------------------------------------------------------------------

build/ifamp/ifamp.sch build/ifamp/ifamp.sym: $(PARAMS) $(TOOL)
	bin/bhaws schematic $(PARAMS) -o build/ifamp

# xschem fails without a settings folder in HOME, and clashes between runs
# started in one second unless undo is kept in memory.
build/ifamp/ifamp.spice: build/ifamp/ifamp.sch
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/ifamp -N ifamp.spice build/ifamp/ifamp.sch
	grep -q '^\.subckt ifamp IN OUT VDD VSS' $@

# ------------------------------------------------------------------------------
# layout and abstract
# ------------------------------------------------------------------------------

build/layout/ifamp.gds build/lef/ifamp.lef: layout/ifamp.tcl lib/bhaws/fbcascode.tcl $(PARAMS)
	mkdir -p build/layout build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ifamp.tcl > build/layout/ifamp.log 2>&1 \
	    || { tail -n 30 build/layout/ifamp.log; exit 1; }
	test -s build/layout/ifamp.gds && test -s build/lef/ifamp.lef

# ------------------------------------------------------------------------------
# committed views
# ------------------------------------------------------------------------------

views: build/ifamp/ifamp.sch build/ifamp/ifamp.sym build/lef/ifamp.lef
	cp build/ifamp/ifamp.sch build/ifamp/ifamp.sym design/ifamp/
	cp build/lef/ifamp.lef lef/

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/ifamp.toml

# wall time and ngspice count of a table build; prints, judges nothing
benchmark:
	tclsh tests/lut_benchmark.tcl

clean:
	rm -rf build runs lut
