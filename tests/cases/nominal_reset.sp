* reference: the same device without mismatch
* ==============================================================================
* nominal_reset.sp    drain current of the nominal device
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param gate=0.7

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

xm1     drain  gate   0      0      sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
vgate   gate   0      {gate}
vdrain  drain  0      0.9

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let first_ua = -i(vdrain)*1e6
print first_ua

* another level by alterparam, which takes effect at reset
alterparam gate=0.75
reset
op
let stepped_ua = -i(vdrain)*1e6
print stepped_ua

* back to the first level by alter, without reset
alter vgate dc=0.7
op
let repeated_ua = -i(vdrain)*1e6
print repeated_ua
.endc
.end
