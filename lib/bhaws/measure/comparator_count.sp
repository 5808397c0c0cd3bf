* ==============================================================================
* comparator_count.sp    ones counted at each input offset
* ==============================================================================

* The decision of clock cycle k is held by the SR latch at the end of the
* cycle, point k + 1 of a grid of one period.
linearize v(outp)
let decisions = v(outp) gt $vdd_half

let noise_step_ps = noise_step*1e12
print noise_step_ps
echo "noise_count = $&noise_count"
echo "noise_points = $&noise_points"

let point = 0
while point < noise_points
  let label     = point + 1
  let first     = point*noise_count + 1
  let last      = first + noise_count - 1
  let held      = decisions[first,last]
  let ones      = mean(held)*length(held)
  let offset_mv = noise_offsets[point]*1e3
  echo "noise_offset_{$&label}_mv = $&offset_mv"
  echo "noise_ones_{$&label} = $&ones"
  let point = point + 1
end
