* ==============================================================================
* comparator_tail.sp    tail device's margin to saturation
* ==============================================================================

* Read from the op that comparator_op.sp ran. The device is named as in
* the schematic, so this holds only where the comparator has no layout.
let tail_vds_v    = v(xdut.xpreamp.tail) - v(vss)
let tail_vdsat_v  = @m.xdut.xpreamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_v = tail_vds_v - tail_vdsat_v
print tail_margin_v
