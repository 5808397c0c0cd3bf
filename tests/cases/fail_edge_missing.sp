* failure: flat transfer, edge never reached
* ==============================================================================
* fail_edge_missing.sp    flat transfer, no edge below 50 GHz
* ==============================================================================

* element values
.param r_load=75

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* load and output buffer
rload   in       0        {r_load}
eout    out      0        in 0 1

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/ac.sp
.endc
.end
