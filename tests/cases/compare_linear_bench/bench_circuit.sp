* ==============================================================================
* bench_circuit.sp    linear stand-in between its source and a fixed load
* ==============================================================================

* The bench circuit of ifamp with its load as capacitors alone, so that
* the compare decks on the linear stand-in have closed forms; the design's
* own circuit loads OUT with the comparator's stage at transistor level.
.include ../../../build/ifamp/ifamp.spice
.param vdd=1.8
.param offset=0
.param rsource=50
.param cpad=0.40e-12

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

xdut    in     out    vdd    vss    ifamp
vdd     vdd    0      {vdd}
vss     vss    0      0

* source, with a probe of the input current
vs      base   0      dc 0 ac 1
voffset src    base   {offset}
rs      src    sense  {rsource}
vsense  sense  in     0

* load: the pad and 30 fF for the comparator
cpad    out    0      {cpad}
ccomp   out    0      30e-15
