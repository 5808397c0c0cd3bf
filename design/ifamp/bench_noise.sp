* ifamp noise bench
* ==============================================================================
* bench_noise.sp    noise figure at 100 MHz from the source
* ==============================================================================

* Written by 'bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18'; do not edit.
* Models for a run by hand, which needs the kit's HSPICE compatibility
* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_circuit.sp

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/driver.sp
.include ../../lib/bhaws/measure/noise.sp
.endc
.end
