* preamp_latch offset bench
* ==============================================================================
* bench_offset.sp    input offset by bisection in one mismatch draw
* ==============================================================================

* Written by 'bhaws size preamp_latch -from ifamp -noise-source .noise'; do not edit.
* Models for a run by hand, which needs the kit's HSPICE compatibility
* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_circuit.sp

vclock  clk  0  dc 0 pulse(0 {vdd} 5e-10 20p 20p 9.8e-10 2e-09)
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
let clock_period    = 2e-09
let offset_span     = 0.04
let offset_steps    = 12
let offset_cycles   = 2
* the input pair's difference of threshold shifts, which each mismatch
* draw sets; the names are the schematic's, as no layout exists yet
set offset_mark     = "@m.xdut.xm1a.msky130_fd_pr__nfet_01v8[delvto] - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[delvto]"
.include ../../lib/bhaws/measure/comparator_op.sp
* the sources are off: the offset is judged without noise
alter vpreamp_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]
alter vlatch_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]
.include ../../lib/bhaws/measure/comparator_offset.sp
.include ../../lib/bhaws/measure/comparator_offset_repeat.sp
.endc
.end
