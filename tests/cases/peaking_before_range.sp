* reference: low-pass peaking near 7 MHz, below the range
* ==============================================================================
* peaking_before_range.sp    peaking zero when the rise ends below 10 MHz
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param r_in=100 r_low=20 l_low=1.364e-6 c_low=3.789e-10

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* input shunt
rin     in       0        {r_in}

* second-order low-pass near 7 MHz
elow    low1     0        in 0 1
rlow    low1     low2     {r_low}
llow    low2     out      {l_low}
clow    out      0        {c_low}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/ac.sp
.endc
.end
