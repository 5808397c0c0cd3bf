* reference: series RLC low-pass, peaks then falls near 4.5 GHz
* ==============================================================================
* edge_peak_end.sp    edge and peaking of a second-order low-pass
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param r_damp=10 l_series=3.46e-9 c_load=0.668e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* series damping resistor and inductor, load capacitor
rdamp   in       damp     {r_damp}
lseries damp     out      {l_series}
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
