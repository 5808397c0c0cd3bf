* reference: planted decisions, six blocks of eight clock cycles
* ==============================================================================
* comparator_count.sp    ones counted in blocks of planted decisions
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

* The decision of cycle k is held from 0.6 ns into the cycle to 0.6 ns
* into the next, as the SR latch holds it; edges of 20 ps.
*   block 1, cycles  0-7:   1 0 0 1 1 0 0 0   3 ones, one in the first cycle
*   block 2, cycles  8-15:  1 1 1 1 1 1 1 1   8
*   block 3, cycles 16-23:  0 0 0 0 0 0 0 0   0
*   block 4, cycles 24-31:  0 0 0 0 0 0 0 1   1, in the last cycle
*   block 5, cycles 32-39:  1 0 0 0 1 0 0 0   2, one in the first cycle
*   block 6, cycles 40-47:  0 0 0 0 1 0 1 1   3, one in the last cycle of the run
voutp   outp   0      pwl(0 0
+   0.59n 0    0.61n 1.8
+   2.59n 1.8  2.61n 0
+   6.59n 0    6.61n 1.8
+  10.59n 1.8 10.61n 0
+  16.59n 0   16.61n 1.8
+  32.59n 1.8 32.61n 0
+  62.59n 0   62.61n 1.8
+  66.59n 1.8 66.61n 0
+  72.59n 0   72.61n 1.8
+  74.59n 1.8 74.61n 0
+  88.59n 0   88.61n 1.8
+  90.59n 1.8 90.61n 0
+  92.59n 0   92.61n 1.8)

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
let noise_step      = 5e-12
let noise_count     = 8
let noise_points    = 6
compose noise_offsets values (-0.0012) (-0.0006) (-0.00015) (0) (0.00045) (0.0012)
.include ../../lib/bhaws/measure/comparator_op.sp

* one period past the last block, as the bench runs
tran 2e-9 9.8e-08 0 10e-12
.include ../../lib/bhaws/measure/comparator_count.sp
.endc
.end
