* reference: a tail device at set levels, in the comparator's hierarchy
* ==============================================================================
* comparator_tail.sp    tail device's margin at known levels
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* levels, read by tests/comparator_measure.test for the device alone
.param v_gate=0.75 v_tail=0.30 v_ground=0.05

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

* VSS sits above ground, so that a margin taken from ground reads wrong.
.subckt tail_cell top vss bias
vtie  top   tail  0
xmt   tail  bias  vss  vss  sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=10
.ends

.subckt dut_stand_in top vss bias
xpreamp  top  vss  bias  tail_cell
.ends

xdut    top    vss    bias   dut_stand_in
vtop    top    0      {v_tail}
vss     vss    0      {v_ground}
vbias   bias   0      {v_gate}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
.include ../../lib/bhaws/measure/comparator_tail.sp
.endc
.end
