* ==============================================================================
* comparator_offset.sp    input offset by bisection in one draw
* ==============================================================================

* The bench sets offset_span, offset_steps, offset_cycles, clock_period,
* noise_step and the strings offset_source, the voltage source searched,
* offset_output, the node whose level is the decision, offset_figure and
* offset_resolution, the names of the printed figures, offset_sign, which
* turns the source's level into the printed offset, and offset_mark, an
* expression of device values in volts that a new mismatch draw would
* change. Each level is one short transient after an alter of the
* source, never reset or alterparam, so that the whole search sees one
* draw. Each transient ends a quarter
* period before the end of its last cycle, where the SR latch holds the
* decision, which is read at that last point; a measure would print a
* figure at every step.

* run settings, kept as variables, because a vector is lost with its plot
let offset_stop = offset_cycles*clock_period - clock_period/4
let offset_high = offset_span
let offset_low  = -offset_span
set offset_stop = "$&offset_stop"
set offset_tmax = "$&noise_step"
set offset_high = "$&offset_high"
set offset_low  = "$&offset_low"
set offset_count = "$&offset_steps"
set offset_first_level = "$offset_high"

* first level: the top of the span, which must decide high
alter $offset_source dc = $offset_high
tran $offset_tmax $offset_stop 0 $offset_tmax
let offset_first_v = v($offset_output)[length(v($offset_output)) - 1]
let offset_first_mark = $offset_mark
set offset_first_v    = "$&offset_first_v"
set offset_first_mark = "$&offset_first_mark"
destroy all

* bottom of the span, which must decide low
alter $offset_source dc = $offset_low
tran $offset_tmax $offset_stop 0 $offset_tmax
let offset_bottom_v = v($offset_output)[length(v($offset_output)) - 1]
set offset_bottom_v = "$&offset_bottom_v"
destroy all

* A sample whose offset lies outside the span, or whose decision does not
* change, has no offset; the line voids the run rather than print a zero.
if $offset_first_v < $vdd_half
  echo "Error: the decision is low at the top of the span, +$offset_high V; the offset lies outside the span"
end
if $offset_bottom_v > $vdd_half
  echo "Error: the decision is high at the bottom of the span, $offset_low V; the offset lies outside the span"
end

* bisection: the top stays high, the bottom low
repeat $offset_count
  let offset_middle = ($offset_low + $offset_high)/2
  set offset_middle = "$&offset_middle"
  alter $offset_source dc = $offset_middle
  tran $offset_tmax $offset_stop 0 $offset_tmax
  let offset_middle_v = v($offset_output)[length(v($offset_output)) - 1]
  if offset_middle_v > $vdd_half
    set offset_high = "$offset_middle"
  else
    set offset_low = "$offset_middle"
  end
  destroy all
end
