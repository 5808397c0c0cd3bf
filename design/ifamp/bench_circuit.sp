* ==============================================================================
* bench_circuit.sp    ifamp between its source and its load
* ==============================================================================

* Written by 'bhaws size fbcascode -spec specs/ifamp.tcl -gmid 16'; do not edit.
* The cell for a run by hand from this folder after make; signoff replaces
* it, and the models and corner that each bench loads.
.include ../../build/ifamp/ifamp.spice
.param vdd=1.8
.param offset=0
.param rsource=50
.param cpad=0.40e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

xdut    in     out    vdd    vss    ifamp
vdd     vdd    0      {vdd}
vss     vss    0      0

* source, with a probe of the input current; a driver offset from the
* quiescent input is added by {offset}
vs      base   0      dc 0 ac 1
voffset src    base   {offset}
rs      src    sense  {rsource}
vsense  sense  in     0

* load: pad and comparator stand-in
cpad    out    0      {cpad}
ccomp   out    0      30e-15
