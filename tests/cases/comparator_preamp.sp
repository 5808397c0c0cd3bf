* reference: preamplifier of gain 4, one pole at 2 GHz, two noisy resistors
* ==============================================================================
* comparator_preamp.sp    gain, pole and noise of a linear preamplifier
* ==============================================================================

* element values, read by tests/comparator_measure.test for the closed form
.param gain=4 r_pole=2000 c_pole=39.7887e-15 r_flat=100 v_offset=0.01
.param v_supply=1.8 v_common=1.0 r_top=10e3 r_middle=10e3 r_bottom=5e3

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

* The difference op - on is v_offset plus the input difference times the
* gain through one pole; r_pole's noise passes the same pole, r_flat's
* reaches op whole, as op draws no current.
.subckt preamp_stand_in inp inn vdd vss
rtop     vdd   on    {r_top}     noisy=0
xpreamp  on    vss   tail_stand_in
eamp     amp   on    inp   inn   {gain}
rpole    amp   pole  {r_pole}
cpole    pole  on    {c_pole}
voffset  shift pole  {v_offset}
rflat    shift op    {r_flat}
.ends

* the tail node, in a subcell xpreamp as in the comparator
.subckt tail_stand_in on vss
rmiddle  on    tail  {r_middle}  noisy=0
rbottom  tail  vss   {r_bottom}  noisy=0
.ends

xdut    inp    inn    vdd    0    preamp_stand_in
vdd     vdd    0      {v_supply}

* inputs: the common level with half of the difference either way
vdifference  difference  0       dc 0 ac 1
vcommon      common      0       {v_common}
ep           inp         common  difference  0  0.5
en           common      inn     difference  0  0.5

* gate of the latch copy, which comparator_op.sp sets
vcopy_gate  copy_gate  0  dc 0 ac 1

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
let noise_step      = 5e-12
let noise_frequency = 100e6
let band_low        = 2.5e+06
.include ../../lib/bhaws/measure/comparator_op.sp
.include ../../lib/bhaws/measure/comparator_preamp.sp
.endc
.end
