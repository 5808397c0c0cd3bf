* ==============================================================================
* comparator_count.sp    ones counted at each input offset
* ==============================================================================

* The decision of clock cycle k is held by the SR latch at the end of the
* cycle, point k + 1 of a grid of one period.
linearize v(outp)
let decisions = v(outp) gt $vdd_half

* ngspice clamps an index past a vector's end with no more than a warning,
* so a short run or offset list is named here, and the line voids the run
let needed_points = noise_points*noise_count + 1
let decision_points = length(decisions)
if decision_points < needed_points
  echo "Error: the run holds $&decision_points decision points, fewer than the $&needed_points that the counts need"
end
let offset_count = length(noise_offsets)
if offset_count ne noise_points
  echo "Error: $&offset_count offsets are given for $&noise_points blocks"
end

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
