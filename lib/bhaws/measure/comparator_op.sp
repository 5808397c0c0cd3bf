* ==============================================================================
* comparator_op.sp    levels with the clock low, latch copy biased
* ==============================================================================

op
let vdd_v        = v(vdd)
let preamp_out_v = (v(xdut.op) + v(xdut.on))/2
let tail_v       = v(xdut.xpreamp.tail)
let idd_ua       = -i(vdd)*1e6
print preamp_out_v tail_v idd_ua

* kept as variables, because a vector is lost with its plot
let vdd_half_v = vdd_v/2
set vdd_half   = "$&vdd_half_v"
set preamp_out = "$&preamp_out_v"
alter vcopy_gate dc = $preamp_out
