* ==============================================================================
* comparator_function.sp    decisions and decision time
* ==============================================================================

* The input is high, low, half high and half low for function_cycles each.
* Rising clock edges cross the half level a quarter period and 10 ps into
* a cycle; the decision of cycle k is held at point k + 1 of a grid of one
* period.
let edge_delay = clock_period/4 + 10e-12

* decision time at the three changes of the output: the full step down,
* the half step up and the half step down
let first_change  = function_cycles*clock_period
let second_change = 2*function_cycles*clock_period
let third_change  = 3*function_cycles*clock_period
set first_change  = "$&first_change"
set second_change = "$&second_change"
set third_change  = "$&third_change"
meas tran first_decision  when v(outp)=$vdd_half fall=1 td=$first_change
meas tran second_decision when v(outp)=$vdd_half rise=1 td=$second_change
meas tran third_decision  when v(outp)=$vdd_half fall=1 td=$third_change
let first_time  = first_decision - first_change - edge_delay
let second_time = second_decision - second_change - edge_delay
let third_time  = third_decision - third_change - edge_delay
let decision_ps = first_time*1e12
if second_time*1e12 > decision_ps
  let decision_ps = second_time*1e12
end
if third_time*1e12 > decision_ps
  let decision_ps = third_time*1e12
end
print decision_ps

* decisions against the expected ones
linearize v(outp)
let decisions = v(outp) gt $vdd_half

* ngspice clamps an index past a vector's end with no more than a warning,
* so a short run is named here, and the line voids the run
let needed_points = 4*function_cycles + 1
let decision_points = length(decisions)
if decision_points < needed_points
  echo "Error: the run holds $&decision_points decision points, fewer than the $&needed_points that the function needs"
end
let cycle     = vector(4*function_cycles)
let block     = floor(cycle/function_cycles)
let expected  = (block eq 0) + (block eq 2)
let made      = decisions[1,4*function_cycles]
let wrong_decisions = mean(abs(made - expected))*length(made)
print wrong_decisions

let cycle_index = 0
while cycle_index < length(made)
  let label = cycle_index + 1
  let bit   = made[cycle_index]
  echo "decision_{$&label} = $&bit"
  let cycle_index = cycle_index + 1
end
