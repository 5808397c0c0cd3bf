# ==============================================================================
# Makefile    build and sign-off of bhaws designs
# ==============================================================================

# Magic's start-up file finds the kit through PDK_ROOT in the environment.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TOOL     := lib/bhaws/bhaws.tcl lib/bhaws/pkgIndex.tcl $(wildcard lib/bhaws/*.tcl)
PARAMS   := design/ifamp/ifamp_params.tcl
REPLICA_PARAMS := design/ifamp_ref/ifamp_ref_params.tcl

# Python with the klayout module
PYTHON_EXE ?= python3

# gm/ID of the input device; gm/ID 12 misses NF and S11 at ss_hot
IFAMP_GMID := 18

# device tables of every device at every corner of the limits files
LUT_DEVICES := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8
LUT_CORNERS := tt ss_hot ff_cold
LUT_FILES   := $(foreach device,$(LUT_DEVICES),$(foreach corner,$(LUT_CORNERS),lut/$(device)/$(corner).tsv))
RES_FILES   := $(foreach corner,$(LUT_CORNERS),lut/sky130_fd_pr__res_high_po/$(corner).tsv)

# sizer's files, committed in design/ifamp, design/ifamp_ref and
# design/preamp_latch
SIZED_NAMES := ifamp_params.tcl ifamp_ref_params.tcl bench_circuit.sp bench_ac.sp bench_noise.sp bench_op.sp
SIZED       := $(addprefix build/size/ifamp/,$(SIZED_NAMES))
COMPARATOR_NAMES := preamp_latch_params.tcl bench_circuit.sp bench_function.sp bench_offset.sp bench_static.sp bench_tran_noise.sp
COMPARATOR       := $(addprefix build/size/preamp_latch/,$(COMPARATOR_NAMES))
COMPARATOR_PARAMS := design/preamp_latch/preamp_latch_params.tcl

.PHONY: all check test compare compare-extracted model-check guard-ring static-check signoff views benchmark sweeps window crossings clean

# netlists of the schematics, which every bench includes
NETLISTS := build/ifamp/ifamp.spice build/ifamp_ref/ifamp_ref.spice build/preamp_latch/preamp_latch.spice

all: $(SIZED) $(NETLISTS) build/layout/ifamp.gds $(LUT_FILES) $(RES_FILES) build/model/ifamp.osdi $(COMPARATOR)

# ------------------------------------------------------------------------------
# device tables
# ------------------------------------------------------------------------------

# One call builds every table, one ngspice process per device and corner.
$(LUT_FILES) &: lib/bhaws/lut.tcl lib/bhaws/ngspice.tcl lib/bhaws/limits.tcl $(wildcard signoff/*.limits.toml)
	bin/bhaws lut build -device {$(LUT_DEVICES)} -corners {$(LUT_CORNERS)}

$(RES_FILES) &: lib/bhaws/resistor.tcl lib/bhaws/lut.tcl lib/bhaws/ngspice.tcl lib/bhaws/limits.tcl $(wildcard signoff/*.limits.toml)
	bin/bhaws lut resistors -corners {$(LUT_CORNERS)}

# ------------------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------------------

$(SIZED) &: specs/ifamp.tcl signoff/ifamp.limits.toml $(TOOL) $(LUT_FILES) $(RES_FILES)
	bin/bhaws size fbcascode -spec specs/ifamp.tcl -gmid $(IFAMP_GMID) -o build/size/ifamp

# The comparator reads the level and noise of ifamp from its noise bench,
# run on the netlist of its schematic at tt with the replica and the
# comparator's input stage as its load.
$(COMPARATOR) &: specs/preamp_latch.tcl signoff/preamp_latch.limits.toml $(TOOL) $(LUT_FILES) $(RES_FILES) \
    $(wildcard lib/bhaws/measure/*.sp) specs/ifamp.tcl design/ifamp/bench_noise.sp design/ifamp/bench_circuit.sp \
    $(NETLISTS)
	bin/bhaws size preamp_latch -from ifamp -noise-source .noise -o build/size/preamp_latch

# ------------------------------------------------------------------------------
# schematic and netlist
# ------------------------------------------------------------------------------

# Netlist of the schematic $< in the folder of $@, whose first subcircuit
# line must be $(1). xschem fails without a settings folder in HOME, and
# clashes between runs started in one second unless undo is kept in memory.
define xschem_netlist
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	grep -q '^\.subckt $(1)' $@
endef

build/ifamp/ifamp.sch build/ifamp/ifamp.sym: $(PARAMS) $(TOOL)
	bin/bhaws schematic $(PARAMS) -o build/ifamp

build/ifamp/ifamp.spice: build/ifamp/ifamp.sch
	$(call xschem_netlist,ifamp IN OUT VDD VSS)

build/ifamp_ref/ifamp_ref.sch build/ifamp_ref/ifamp_ref.sym: $(REPLICA_PARAMS) $(TOOL)
	bin/bhaws schematic $(REPLICA_PARAMS) -o build/ifamp_ref

build/ifamp_ref/ifamp_ref.spice: build/ifamp_ref/ifamp_ref.sch
	$(call xschem_netlist,ifamp_ref VQ REF VDD VSS)

# The preamplifier is a subcell, whose symbol xschem finds through its
# library path.
build/preamp_latch/preamp_latch.sch build/preamp_latch/preamp_latch.sym \
build/preamp_latch/preamp.sch build/preamp_latch/preamp.sym &: $(COMPARATOR_PARAMS) $(TOOL)
	bin/bhaws schematic $(COMPARATOR_PARAMS) -o build/preamp_latch

build/preamp_latch/preamp_latch.spice: build/preamp_latch/preamp_latch.sch build/preamp_latch/preamp.sch
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize build/preamp_latch]' \
	    -o build/preamp_latch -N preamp_latch.spice build/preamp_latch/preamp_latch.sch
	grep -q '^\.subckt preamp_latch INP INN CLK OUTP OUTN VDD VSS' $@
	grep -q '^\.subckt preamp INP INN OP ON VDD VSS' $@

# ------------------------------------------------------------------------------
# second design
# ------------------------------------------------------------------------------

# ifamp_light, the second design of fbcascode on which compare is held.
# Its folder is two levels below the root, where the bench circuit's
# ../../build includes find the netlists.
LIGHT_GMID  := 16
LIGHT_NAMES := ifamp_light_params.tcl ifamp_light.sch ifamp_light.sym \
    ifamp_light_ref_params.tcl ifamp_light_ref.sch ifamp_light_ref.sym \
    bench_circuit.sp bench_ac.sp bench_noise.sp bench_op.sp
LIGHT_SIZED := $(addprefix build/ifamp_light/,$(LIGHT_NAMES))
LIGHT       := $(LIGHT_SIZED) build/ifamp_light/ifamp_light.spice build/ifamp_light_ref/ifamp_light_ref.spice

$(LIGHT_SIZED) &: tests/cases/ifamp_light.tcl signoff/ifamp.limits.toml $(TOOL) $(LUT_FILES) $(RES_FILES)
	bin/bhaws size fbcascode -spec tests/cases/ifamp_light.tcl -gmid $(LIGHT_GMID) -o build/ifamp_light

build/ifamp_light/ifamp_light.spice: build/ifamp_light/ifamp_light.sch
	$(call xschem_netlist,ifamp_light IN OUT VDD VSS)

build/ifamp_light_ref/ifamp_light_ref.spice: build/ifamp_light/ifamp_light_ref.sch
	$(call xschem_netlist,ifamp_light_ref VQ REF VDD VSS)

# ------------------------------------------------------------------------------
# layout and abstract
# ------------------------------------------------------------------------------

build/layout/ifamp.gds build/lef/ifamp.lef: layout/ifamp.tcl lib/bhaws/fbcascode.tcl $(PARAMS)
	mkdir -p build/layout build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ifamp.tcl > build/layout/ifamp.log 2>&1 \
	    || { tail -n 30 build/layout/ifamp.log; exit 1; }
	test -s build/layout/ifamp.gds && test -s build/lef/ifamp.lef

# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------

# model/ifamp.va is written by 'bin/bhaws model ifamp' and committed; make
# compiles it, and an openvaf error stops the build.
build/model/ifamp.osdi: model/ifamp.va
	mkdir -p build/model
	openvaf -o $@ model/ifamp.va

# ------------------------------------------------------------------------------
# committed views
# ------------------------------------------------------------------------------

views: $(SIZED) build/ifamp/ifamp.sch build/ifamp/ifamp.sym build/lef/ifamp.lef build/layout/ifamp.gds \
    build/ifamp_ref/ifamp_ref.sch build/ifamp_ref/ifamp_ref.sym \
    $(COMPARATOR) build/preamp_latch/preamp_latch.sch build/preamp_latch/preamp_latch.sym
	cp $(filter-out %/ifamp_ref_params.tcl,$(SIZED)) design/ifamp/
	cp build/ifamp/ifamp.sch build/ifamp/ifamp.sym design/ifamp/
	mkdir -p design/ifamp_ref design/preamp_latch
	cp build/size/ifamp/ifamp_ref_params.tcl build/ifamp_ref/ifamp_ref.sch build/ifamp_ref/ifamp_ref.sym design/ifamp_ref/
	cp $(COMPARATOR) build/preamp_latch/preamp_latch.sch build/preamp_latch/preamp_latch.sym design/preamp_latch/
	cp build/preamp_latch/preamp.sch build/preamp_latch/preamp.sym design/preamp_latch/
	cp build/lef/ifamp.lef lef/
	$(PYTHON_EXE) layout/render.py build/layout/ifamp.gds doc/ifamp_layout.png

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------

check: test compare model-check guard-ring static-check signoff compare-extracted datasheet-check

test: all
	tclsh tests/all.tcl

compare: all $(LIGHT)
	bin/bhaws compare ifamp
	bin/bhaws compare ifamp_light -spec tests/cases/ifamp_light.tcl -design build/ifamp_light

# the hand equations with their estimates against the extracted netlist of
# the last sign-off run, which must be a run of this tree
compare-extracted: all
	bin/bhaws compare ifamp -extracted

# the Verilog-A model against the transistors at tt; writes the table that
# the datasheet quotes
model-check: all
	bin/bhaws model ifamp -check

guard-ring: build/layout/ifamp.gds
	$(PYTHON_EXE) layout/guard_ring.py build/layout/ifamp.gds

# the comparator's noise source in .tran against .noise, clock held low
static-check: all
	bin/bhaws static preamp_latch

# Both runs go ahead when the first fails, so that CI prints both verdicts.
signoff: all
	status=0; \
	signoff run signoff/ifamp.toml || status=1; \
	signoff run signoff/preamp_latch.toml || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# datasheet
# ------------------------------------------------------------------------------

# doc/ifamp.rst and its plots from the last sign-off run, which neither
# target starts; the check compares every table that quotes the run.
.PHONY: datasheet datasheet-check

datasheet: model-check
	bin/bhaws datasheet ifamp

datasheet-check:
	bin/bhaws datasheet ifamp -check

# ------------------------------------------------------------------------------
# characterisation
# ------------------------------------------------------------------------------

# The thesis's one-parameter studies on the schematic at tt; the divider
# ratio cannot double, so VCAS takes a narrower span.
SWEEP_PARAMS := Rfb RD Rx Iload M1 M2 MP Rs Cpad

sweeps: all
	for parameter in $(SWEEP_PARAMS); do \
	    bin/bhaws sweep ifamp -param $$parameter -span 0.5:2 -steps 9 || exit 1; \
	done
	bin/bhaws sweep ifamp -param VCAS -span 0.8:1.25 -steps 9
	bin/bhaws sweep ifamp -report doc/ifamp_sensitivity.rst

# The driver window after extraction at every corner and supply; prints,
# judges nothing.
window: all
	bin/bhaws window ifamp

# ifamp and its comparator at the crossings, with a fixed and a tracking
# driver; writes doc/ifamp_crossings.rst, judges nothing.
crossings: all
	bin/bhaws crossings ifamp

# wall time and ngspice count of a table build and of a sweep; prints,
# judges nothing
benchmark:
	tclsh tests/lut_benchmark.tcl
	tclsh tests/sweep_benchmark.tcl

clean:
	rm -rf build runs lut
