* ifamp noise bench
* ==============================================================================
* bench_noise.sp    noise figure at 100 MHz from a 50 ohm source
* ==============================================================================

* Models for a run by hand; ngspice reads a .lib only in the top deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_circuit.sp

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/noise.sp
.endc
.end
