* reference: planted decisions, longest delay at the first change
* ==============================================================================
* comparator_function_first.sp    decision time largest at the first change
* ==============================================================================

* planted delays, read by tests/comparator_measure.test
.param start_delay=100e-12 first_delay=170e-12 second_delay=110e-12 third_delay=60e-12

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

* The bench's clock edge crosses the half level 0.51 ns into a cycle; each
* change of the output crosses it the planted delay later, with an edge of
* 20 ps. High for cycles 0-3, low for 4-7, high for 8-11, low for 12-15.
voutp   outp   0      pwl(0 0
+  {0.51e-9 + start_delay - 10e-12} 0
+  {0.51e-9 + start_delay + 10e-12} 1.8
+  {8e-9 + 0.51e-9 + first_delay - 10e-12} 1.8
+  {8e-9 + 0.51e-9 + first_delay + 10e-12} 0
+  {16e-9 + 0.51e-9 + second_delay - 10e-12} 0
+  {16e-9 + 0.51e-9 + second_delay + 10e-12} 1.8
+  {24e-9 + 0.51e-9 + third_delay - 10e-12} 1.8
+  {24e-9 + 0.51e-9 + third_delay + 10e-12} 0)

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
