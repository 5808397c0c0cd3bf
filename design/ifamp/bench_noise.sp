* ifamp noise bench
* ==============================================================================
* bench_noise.sp    noise figure at 100 MHz from a 50 ohm source
* ==============================================================================

* Run by hand from this folder after make; signoff replaces the models,
* the cell and the corner.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/ifamp/ifamp.spice
.param vdd=1.8
.param offset=0

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

xdut    in     out    vdd    vss    ifamp
vdd     vdd    0      {vdd}
vss     vss    0      0

* source, 50 ohm, with a probe of the input current; a driver offset
* from the quiescent input is added by {offset}
vs      base   0      dc 0 ac 1
voffset src    base   {offset}
rs      src    sense  50
vsense  sense  in     0

* load: pad and comparator stand-in
cpad    out    0      0.4p
ccomp   out    0      30f

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/noise.sp
.endc
.end
