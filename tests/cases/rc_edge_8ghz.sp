* reference: RC low-pass, edge near 8 GHz
* ==============================================================================
* rc_edge_8ghz.sp    edge of an RC low-pass above 5 GHz
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param r_in=150 r_series=100 c_load=0.1447e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* input shunt, series resistor, load capacitor
rin     in       0        {r_in}
rseries in       out      {r_series}
cload   out      0        {c_load}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/ac.sp
.endc
.end
