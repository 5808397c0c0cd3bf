* reference: series C, L and 50 ohm; worst at 1 MHz
* ==============================================================================
* s11_worst_start.sp    input reflection worst at the low end
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param c_series=10e-9 l_series=1e-9 r_end=50 r_pole=100
.param c_pole=1.6e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* series capacitor, inductor and termination
cseries in       series1  {c_series}
lseries series1  series2  {l_series}
rend    series2  0        {r_end}

* buffer and output pole, an edge near 1 GHz
ebuffer buffer   0        series2 0 1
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
