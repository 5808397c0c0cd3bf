* preamp_latch static bench
* ==============================================================================
* bench_static.sp    preamplifier rms in .tran against .noise, clock held low
* ==============================================================================

* Written by 'bhaws size preamp_latch -from ifamp -noise-source .noise'; do not edit.
* Models for a run by hand, which needs the kit's HSPICE compatibility
* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_circuit.sp

vclock  clk  0  dc 0
vdifference  difference  0  dc 0 ac 1

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
* noise source step, band and frequencies
let noise_step      = 5e-12
let noise_frequency = 100e6
let band_low        = 2.5e+06
let latch_frequency = 1e9
.include ../../lib/bhaws/measure/comparator_op.sp
.include ../../lib/bhaws/measure/comparator_preamp.sp
.include ../../lib/bhaws/measure/comparator_sources.sp
* the latch's source is off: with the clock low its pair carries nothing
alter vlatch_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]
tran 5e-12 4e-07 0 5e-12
.include ../../lib/bhaws/measure/comparator_static.sp
.endc
.end
