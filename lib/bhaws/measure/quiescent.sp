* ==============================================================================
* quiescent.sp    source DC at the undriven input level
* ==============================================================================

* The source resistor is opened for one op run, and the source is then set
* to the input level it found, so that no DC current flows in the source
* resistor. Its value and the level are kept in variables, because a
* vector is lost with its plot.

let source_ohm = @rs[resistance]
set source_ohm = "$&source_ohm"
alter rs r=1e12
op
let in_quiescent_v = v(in)
set in_quiescent = "$&in_quiescent_v"
alter rs r=$source_ohm
alter vs dc = $in_quiescent
set source_level = "$in_quiescent"
