* reference: 75 ohm input load
* ==============================================================================
* s11_load_75.sp    input reflection of 75 ohm, -13.98 dB
* ==============================================================================

* The output pole gives the ac fragment an edge to find; the buffer
* keeps it off the input.

* element values, read by tests/measure.test for the closed form
.param r_load=75 r_pole=100 c_pole=1.6e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* load
rload   in       0        {r_load}

* buffer and output pole, an edge near 1 GHz
ebuffer buffer   0        in 0 1
rpole   buffer   out      {r_pole}
cpole   out      0        {c_pole}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/ac.sp
.endc
.end
