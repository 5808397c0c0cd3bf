* failure: complex input impedance printed
* ==============================================================================
* fail_complex_figure.sp    figure printed as a complex pair
* ==============================================================================

* element values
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

* input impedance at 1 MHz, left complex
let zin_ohm = input_impedance[0]
print zin_ohm
.endc
.end
