* reference: resistors from VDD
* ==============================================================================
* idd_resistor.sp    supply current of resistors, V/R
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param v_supply=1.8 r_supply=1200 r_top=3000 r_bottom=2000 a_out=1.5

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        {v_supply}

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* supply load, a divider that biases the input at 0.72 V, and an output
* at 1.5 times the input, apart from it
rsupply vdd      0        {r_supply}
rtop    vdd      in       {r_top}
rbottom in       0        {r_bottom}
eout    out      0        in 0 {a_out}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/op.sp
.endc
.end
