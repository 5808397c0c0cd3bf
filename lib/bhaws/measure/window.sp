* ==============================================================================
* window.sp    headroom of the cascode and the load
* ==============================================================================

op
let vds2_v   = v(out) - v(xdut.x)
let vsd_mp_v = v(vdd) - v(out)
print vds2_v vsd_mp_v
