* reference: an output that falls once and stays low
* ==============================================================================
* comparator_function_stuck.sp    an output stuck low after its first fall
* ==============================================================================

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

* levels for comparator_op.sp: a divider from VDD
.subckt levels_stand_in vdd vss
rtop     vdd   op    10k
ron      op    on    1k
xpreamp  on    vss   tail_stand_in
.ends

* the tail node, in a subcell xpreamp as in the comparator
.subckt tail_stand_in on vss
rmiddle  on    tail  10k
rbottom  tail  vss   10k
.ends

xdut    vdd    0      levels_stand_in
vdd     vdd    0      1.8

* gate of the latch copy, which comparator_op.sp sets
vcopy_gate  copy_gate  0  dc 0

* high from cycle 0, low from the first change on: the second and third
* changes never come
voutp   outp   0      pwl(0 0 0.6n 0 0.62n 1.8 8.6n 1.8 8.62n 0)

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
let function_cycles = 4
let clock_period    = 2e-09
.include ../../lib/bhaws/measure/comparator_op.sp
tran 2e-9 3.2e-08 0 5e-12
.include ../../lib/bhaws/measure/comparator_function.sp
.endc
.end
