* ==============================================================================
* driver.sp    source DC at the driver's level
* ==============================================================================

* Read from the probes of the op that quiescent.sp ran. A driver that
* follows VQ takes its level from the replica, so the source adds nothing
* to it; a fixed driver sits at its own level; otherwise the source stays
* at the quiescent input.
let driver_track_v = v(driver_track)
let driver_level_v = v(driver_level)
if driver_level_v > 0
  set source_level = "$&driver_level_v"
end
if driver_track_v > 0.5
  set source_level = 0
end
alter vs dc = $source_level
