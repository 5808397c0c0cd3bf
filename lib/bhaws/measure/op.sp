* ==============================================================================
* op.sp    supply current and node levels
* ==============================================================================

op
let idd_ma = -i(vdd)*1000
print idd_ma
let in_v = v(in)
let out_v = v(out)
print in_v out_v
