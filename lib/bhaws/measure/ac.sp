* ==============================================================================
* ac.sp    gain, edge, peaking and S11 of T = 2*v(out)/v(src)
* ==============================================================================

* frequency response
* The sweep runs a decade past 5 GHz, where peaking ends, so that the
* edge search covers fast circuits.
ac dec 100 1e6 50e9

* transfer from the source
let transfer_db = db(2*v(out)/v(src))
meas ac gain_db find transfer_db at=10e6

* upper edge
let edge_level_db = gain_db - 3
meas ac edge_hz when transfer_db=edge_level_db fall=1 from=10e6
let f3db_mhz = edge_hz/1e6
print f3db_mhz

* peaking, never negative
* The sweep has no grid point at 5 GHz, so the end is interpolated and
* taken with the largest grid value below it, as for S11.
let rise_db = transfer_db - gain_db
meas ac rise_max_db max rise_db from=10e6 to=5e9
meas ac rise_end_db find rise_db at=5e9
let peaking_db = rise_max_db
if rise_end_db > peaking_db
  let peaking_db = rise_end_db
end
if peaking_db < 0
  let peaking_db = 0
end
print peaking_db

* input reflection against 50 ohm
let input_impedance = v(in)/i(vsense)
let reflection      = mag((input_impedance - 50)/(input_impedance + 50))

* reflection floor, -100 dB
* A matched input reflects nothing, and db() of zero is an error. let has
* no elementwise max, so pos() lifts the values below the floor to it and
* leaves the others exactly as they were.
let reflection_floor = 1e-5
let reflection       = reflection + (reflection_floor - reflection)*pos(reflection_floor - reflection)
let reflection_db    = db(reflection)

* worst reflection, 1 MHz to 500 MHz
* The sweep has no grid point at 1 MHz or 500 MHz, so both ends are
* interpolated and taken with the largest grid value between them.
meas ac reflection_low_db find reflection_db at=1e6
meas ac reflection_high_db find reflection_db at=500e6
meas ac reflection_max_db max reflection_db from=1e6 to=500e6
let s11_db = reflection_max_db
if reflection_low_db > s11_db
  let s11_db = reflection_low_db
end
if reflection_high_db > s11_db
  let s11_db = reflection_high_db
end
print s11_db
