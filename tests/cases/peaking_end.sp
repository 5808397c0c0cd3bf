* reference: peaks near 15 MHz and, higher, rises to 5 GHz
* ==============================================================================
* peaking_end.sp    largest rise at the end of the range
* ==============================================================================

* T rises to 5 GHz and on to the low-pass peak near 5.8 GHz, inside the
* sweep but past the end of peaking; the notch gives the ac fragment an
* edge to find below that.

* element values, read by tests/measure.test for the closed form
.param r_in=100 c_high=1.759e-10 l_high=1e-6 r_high=90.5
.param r_feed=100 r_notch=10 l_notch=100e-9 c_notch=2.8e-12
.param r_low=20 l_low=1.592e-9 c_low=4.42e-13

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

* series-resonant notch near 300 MHz
enotch  notch1   0        high2 0 1
rfeed   notch1   notch2   {r_feed}
rnotch  notch2   notch3   {r_notch}
lnotch  notch3   notch4   {l_notch}
cnotch  notch4   0        {c_notch}

* second-order low-pass in the GHz range
elow    low1     0        notch2 0 1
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
