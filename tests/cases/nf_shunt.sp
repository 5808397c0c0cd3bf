* reference: 200 ohm shunt at the input, 290 K
* ==============================================================================
* nf_shunt.sp    noise figure of a shunt resistor
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param r_shunt=200
.temp 16.85

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* shunt and noiseless output buffer
rshunt  in       0        {r_shunt}
eout    out      0        in 0 1

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/noise.sp
.endc
.end
