* preamp_latch tran_noise bench
* ==============================================================================
* bench_tran_noise.sp    input-referred noise from counted decisions
* ==============================================================================

* Written by 'bhaws size preamp_latch -from ifamp -noise-source .noise'; do not edit.
* Models for a run by hand, which needs the kit's HSPICE compatibility
* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_circuit.sp

vclock  clk  0  dc 0 pulse(0 {vdd} 5e-10 20p 20p 9.8e-10 2e-09)
vdifference  difference  0  dc 0 ac 1 pwl(0 -0.0008287 1.2799e-07 -0.0008287 1.28e-07 -0.0004143 2.5599e-07 -0.0004143 2.56e-07 -0.0002072 3.8399e-07 -0.0002072 3.84e-07 0 5.1199e-07 0 5.12e-07 0.0002072 6.3999e-07 0.0002072 6.4e-07 0.0004143 7.6799e-07 0.0004143 7.68e-07 0.0008287 8.9599e-07 0.0008287)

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
let noise_count     = 64
let noise_points    = 7
compose noise_offsets values (-0.0008287) (-0.0004143) (-0.0002072) (0) (0.0002072) (0.0004143) (0.0008287)
.include ../../lib/bhaws/measure/comparator_op.sp
.include ../../lib/bhaws/measure/comparator_preamp.sp
.include ../../lib/bhaws/measure/comparator_latch.sp
.include ../../lib/bhaws/measure/comparator_sources.sp
tran 2e-9 8.98e-07 0 5e-12
.include ../../lib/bhaws/measure/comparator_count.sp
.endc
.end
