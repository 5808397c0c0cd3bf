* reference: latch copy of two unequal resistors, latch noise source
* ==============================================================================
* comparator_latch.sp    latch pair noise of two resistors
* ==============================================================================

.option seed=23

* element values, read by tests/comparator_measure.test for the closed form
.param r_first=1000 r_second=3000 r_pair=1000

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

* levels for comparator_op.sp, and the latch pair's drains p and q, each
* to VSS through r_pair
.subckt latch_stand_in vdd vss
rtop     vdd   op    10k   noisy=0
ron      op    on    1k    noisy=0
xpreamp  on    vss   tail_stand_in
rp       p     vss   {r_pair}  noisy=0
rq       q     vss   {r_pair}  noisy=0
.ends

* the tail node, in a subcell xpreamp as in the comparator
.subckt tail_stand_in on vss
rmiddle  on    tail  10k   noisy=0
rbottom  tail  vss   10k   noisy=0
.ends

xdut    vdd    0      latch_stand_in
vdd     vdd    0      1.8

* lines of ::bhaws::noise::source_lines latch current xdut.p xdut.q 5e-12
* latch: seeded noise, trrandom of sigma 1 held 5e-12 s, averaged over one step
vlatch_sample   latch_sample   0 dc 0 trrandom(2 5e-12 2.5e-12 1 0)
glatch_integral 0 latch_integral latch_sample 0 1
clatch_integral latch_integral 0 5e-12
rlatch_integral latch_integral 0 1e12 noisy=0
elatch_copy     latch_copy     0 latch_integral 0 1
tlatch_delay    latch_copy     0 latch_delayed 0 z0=50 td=5e-12 abs=1e20
rlatch_delay    latch_delayed  0 50 noisy=0
elatch_average  latch_average  0 latch_integral latch_delayed 1
glatch_output   xdut.p xdut.q latch_average 0 1

* the latch copy: two resistors from VDD through current probes, each
* current into a unit transresistance; the gate drives nothing
vcopy_gate    copy_gate     0             dc 0 ac 1
vcopy_a       vdd           copy_drain_a  0
vcopy_b       vdd           copy_drain_b  0
rcopy_a       copy_drain_a  0             {r_first}
rcopy_b       copy_drain_b  0             {r_second}
hcopy_a       copy_out_a    0             vcopy_a  1
hcopy_b       copy_out_b    0             vcopy_b  1

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
let noise_step      = 5e-12
let latch_frequency = 1e9
.include ../../lib/bhaws/measure/comparator_op.sp
.include ../../lib/bhaws/measure/comparator_latch.sp

* The source's current through both r_pair, over 20000 steps after 100;
* ten points a step, where the mean square of the source's straight
* pieces is 2/3 of its samples' within 0.5%.
tran 0.5e-12 100.5e-9 0 0.5e-12
linearize v(xdut.p) v(xdut.q)
let pair_difference = v(xdut.q) - v(xdut.p)
let pair_record     = pair_difference[1000,length(pair_difference) - 1]
let pair_rms_mv     = sqrt(mean(pair_record^2))*1e3
let pair_points     = length(pair_record)
print pair_rms_mv pair_points
.endc
.end
