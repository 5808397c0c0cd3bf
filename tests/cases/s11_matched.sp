* reference: 50 ohm input load, matched to the source
* ==============================================================================
* s11_matched.sp    input reflection of a matched input, at the floor
* ==============================================================================

* A matched input reflects nothing; s11_db reads the floor of the ac
* fragment. The buffer keeps the output pole off the input.

* element values, read by tests/measure.test for the closed form
.param r_load=50 r_pole=100 c_pole=1.6e-12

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
