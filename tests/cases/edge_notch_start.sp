* reference: notch just above 10 MHz, then a pole
* ==============================================================================
* edge_notch_start.sp    edge at the first of two falls
* ==============================================================================

* T falls 3 dB just above 10 MHz into the notch, recovers, and falls
* again near 2.5 GHz; the edge is the first fall.

* element values, read by tests/measure.test for the closed form
.param r_in=75 r_notch=5 l_notch=1e-6 c_notch=1.915e-10
.param r_pole=100 c_pole=1.6e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* input shunt and series-resonant notch near 11.5 MHz
rin     in       0        {r_in}
rnotch  in       notch1   {r_notch}
lnotch  notch1   notch2   {l_notch}
cnotch  notch2   0        {c_notch}

* buffer and output pole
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
