* ==============================================================================
* bench_circuit.sp    ifamp between its source and its load
* ==============================================================================

* Written by 'bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18'; do not edit.
* The cells for a run by hand from this folder after make; signoff replaces
* the first, and the models and corner that each bench loads.
.include ../../build/ifamp/ifamp.spice
.include ../../build/ifamp_ref/ifamp_ref.spice
.include ../../build/preamp_latch/preamp_latch.spice
.param vdd=1.8
.param offset=0
.param driver_level=0
.param driver_track=0
.param lowpass_ohm=10e3
.param lowpass_farad=16e-12
.param rsource=50
.param cpad=0.40e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

xdut    in     out    vdd    vss    ifamp
vdd     vdd    0      {vdd}
vss     vss    0      0

* source, with a probe of the input current; driver.sp sets its DC level
* and {offset} adds a driver offset to it
vs      base   follow dc 0 ac 1
voffset src    base   {offset}
rs      src    sense  {rsource}
vsense  sense  in     0

* driver: the corner's own quiescent input, a fixed {driver_level} above
* zero, or with {driver_track} 1 VQ of the replica through the low-pass,
* which keeps the replica's noise off the signal; the probes give
* driver.sp the two settings
etrack        follow         0  lowpass  0  {driver_track}
rlowpass      vq             lowpass     {lowpass_ohm}
clowpass      lowpass        0           {lowpass_farad}
vlevel_probe  driver_level   0           {driver_level}
vtrack_probe  driver_track   0           {driver_track}

* load: the pad, and the comparator's input stage with INN on the
* replica's REF; both are fed by a supply of their own, so that the
* supply current is the amplifier's alone
cpad       out       0      {cpad}
vload      vdd_load  0      {vdd}
xreference vq        ref    vdd_load  vss     ifamp_ref
xload      out       ref    load_p    load_n  vdd_load  vss  preamp

* REF starts at the output level: from zero, each op of the extracted
* netlist needed gmin stepping and took five times as long
.nodeset v(ref)=1.0
