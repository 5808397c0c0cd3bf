* preamp_latch function bench
* ==============================================================================
* bench_function.sp    decisions, decision time, gain and bandwidth
* ==============================================================================

* Written by 'bhaws size preamp_latch -from ifamp -noise-source .noise'; do not edit.
* Models for a run by hand, which needs the kit's HSPICE compatibility
* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_circuit.sp

vclock  clk  0  dc 0 pulse(0 {vdd} 5e-10 20p 20p 9.8e-10 2e-09)
vdifference  difference  0  dc 0 ac 1 pwl(0 0.002 7.99e-09 0.002 8e-09 -0.002 1.599e-08 -0.002 1.6e-08 0.001 2.399e-08 0.001 2.4e-08 -0.001 3.199e-08 -0.001)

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
let function_cycles = 4
let clock_period    = 2e-09
.include ../../lib/bhaws/measure/comparator_op.sp
.include ../../lib/bhaws/measure/comparator_tail.sp
.include ../../lib/bhaws/measure/comparator_preamp.sp
* the sources are off: the function is judged without noise
alter vpreamp_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]
alter vlatch_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]
tran 2e-9 3.2e-08 0 5e-12
.include ../../lib/bhaws/measure/comparator_function.sp
.endc
.end
