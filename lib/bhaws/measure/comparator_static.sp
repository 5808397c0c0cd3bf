* ==============================================================================
* comparator_static.sp    preamplifier output rms in .tran
* ==============================================================================

* one point per source step, the mean removed
linearize v(xdut.op) v(xdut.on)
let static_output = v(xdut.op) - v(xdut.on)
let static_centred = static_output - mean(static_output)
let tran_rms_uv   = sqrt(mean(static_centred^2))*1e6
let static_points = length(static_centred)
print tran_rms_uv static_points
