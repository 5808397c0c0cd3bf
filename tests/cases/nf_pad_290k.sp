* reference: matched 6 dB pad at 290 K
* ==============================================================================
* nf_pad_290k.sp    noise figure of a matched 6 dB pad
* ==============================================================================

* element values, read by tests/measure.test for the closed form
.param r_arm=16.666667 r_shunt=66.666667
.temp 16.85

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

vdd     vdd      0        1.8

* source, 50 ohm, with a probe of the input current
vs      src      0        dc 0 ac 1
rs      src      sense    50
vsense  sense    in       0

* T pad, output open so that it sees 50 ohm back
rarm1   in       mid      {r_arm}
rshunt  mid      0        {r_shunt}
rarm2   mid      out      {r_arm}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/noise.sp
.endc
.end
