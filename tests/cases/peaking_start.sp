* reference: peaks near 13 MHz and, lower, near 3 GHz
* ==============================================================================
* peaking_start.sp    largest rise near the start of the range
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param r_in=100 c_high=1.759e-10 l_high=1e-6 r_high=150.8
.param r_low=50 l_low=4.244e-9 c_low=6.63e-13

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

* second-order high-pass near 12 MHz
ehigh   high1    0        in 0 1
chigh   high1    high2    {c_high}
lhigh   high2    0        {l_high}
rhigh   high2    0        {r_high}

* second-order low-pass in the GHz range
elow    low1     0        high2 0 1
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
