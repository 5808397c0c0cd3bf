* ==============================================================================
* quiescent.sp    source DC at the undriven input level
* ==============================================================================

* The source resistor is opened for one op run, and the source is then set
* to the input level it found, so that no DC current flows in the 50 ohm.
* The level is kept in a variable, because a vector is lost with its plot.

alter rs r=1e12
op
let in_quiescent_v = v(in)
set in_quiescent = "$&in_quiescent_v"
alter rs r=50
alter vs dc = $in_quiescent
