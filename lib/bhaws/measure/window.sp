* ==============================================================================
* window.sp    headroom of the input, cascode and load
* ==============================================================================

op
let vds1_v   = v(xdut.x) - v(vss)
let vds2_v   = v(out) - v(xdut.x)
let vsd_mp_v = v(vdd) - v(out)
print vds1_v vds2_v vsd_mp_v
