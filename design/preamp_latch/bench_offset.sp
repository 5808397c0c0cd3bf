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

* system: ifamp from a driver that follows VQ through its source
* resistance, loaded by the pad and a second comparator whose INN
* shares REF. vsystem lowers the source below VQ, because ifamp
* inverts: a higher level decides high.
esystem     system_base    0              vq             0    1
vsystem     system_base    system_source  dc 0
rsystem     system_source  system_in      50
vamplifier  vdd_amplifier  0              {vdd}
xamplifier  system_in      system_out     vdd_amplifier  vss  ifamp
cpad        system_out     0              0.40e-12
xsystem     system_out     inn            clk            system_outp  system_outn  vdd_amplifier  vss  preamp_latch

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
let offset_cycles   = 2
.include ../../lib/bhaws/measure/comparator_op.sp
* the sources are off: the offset is judged without noise
alter vpreamp_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]
alter vlatch_sample trrandom = [ 2 5e-12 2.5e-12 0 0 ]

* the comparator's own offset between its pins; the mark is the input
* pair's difference of threshold shifts, which each mismatch draw sets;
* the names are the schematic's, as no layout exists yet
let offset_span     = 0.04
let offset_steps    = 12
set offset_source   = vdifference
set offset_output   = outp
set offset_figure   = vos_mv
set offset_resolution = resolution_mv
set offset_sign     = 1
set offset_mark     = "@m.xdut.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[delvto] - @m.xdut.xpreamp.xm1b.msky130_fd_pr__nfet_01v8[delvto]"
.include ../../lib/bhaws/measure/comparator_offset.sp
.include ../../lib/bhaws/measure/comparator_offset_repeat.sp

* the system's offset at the source, above VQ; the mark is the
* difference of threshold shifts of M1 in ifamp and in its replica
let offset_span     = 0.01
let offset_steps    = 12
set offset_source   = vsystem
set offset_output   = system_outp
set offset_figure   = system_vos_mv
set offset_resolution = system_resolution_mv
set offset_sign     = -1
set offset_mark     = "@m.xamplifier.xm1.msky130_fd_pr__nfet_01v8[delvto] - @m.xreference.xm1.msky130_fd_pr__nfet_01v8[delvto]"
.include ../../lib/bhaws/measure/comparator_offset.sp
.include ../../lib/bhaws/measure/comparator_offset_repeat.sp
.endc
.end
