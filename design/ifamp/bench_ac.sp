* ifamp ac bench
* ==============================================================================
* bench_ac.sp    gain, edge, peaking and S11 from a 50 ohm source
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
.include ../../lib/bhaws/measure/ac.sp
.endc
.end
