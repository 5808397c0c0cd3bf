* ==============================================================================
* comparator_offset_repeat.sp    first level again, then the offset
* ==============================================================================

* The first level is applied again after the search: its decision and the
* device values of offset_mark must come back, or the search did not see
* one draw throughout and the run is voided. The offset is printed only
* after that, with the resolution of the fixed step count.
alter $offset_source dc = $offset_first_level
tran $offset_tmax $offset_stop 0 $offset_tmax
let offset_again_v = v($offset_output)[length(v($offset_output)) - 1]
let offset_again_mark = $offset_mark
let offset_first_high = $offset_first_v gt $vdd_half
let offset_again_high = offset_again_v gt $vdd_half
if offset_again_high ne offset_first_high
  echo "Error: the first level of the search decides otherwise when applied again"
end
* The mark is in volts, a few millivolts of threshold shift, and was kept
* as a string of six digits; a new draw moves it by far more than 0.1 uV.
let offset_mark_change = abs(offset_again_mark - $offset_first_mark)
if offset_mark_change > 1e-7
  echo "Error: the device values of the first level differ when it is applied again; the search saw more than one mismatch draw"
end

let {$offset_figure}     = $offset_sign*1000*($offset_low + $offset_high)/2
let {$offset_resolution} = 1000*($offset_high - $offset_low)
print {$offset_figure} {$offset_resolution}
