* ==============================================================================
* shift.sp    output shift per volt of driver offset
* ==============================================================================

* Two op runs 5 mV either side of the driver's level; the sign is kept,
* so an inverting block gives a negative shift.
alter vs dc = $source_level + 0.005
op
let out_high_v = v(out)
set out_high = "$&out_high_v"

alter vs dc = $source_level - 0.005
op
let out_low_v = v(out)
set out_low = "$&out_low_v"

alter vs dc = $source_level
let out_shift_v_per_v = ($out_high - $out_low)/0.010
print out_shift_v_per_v
