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

* load: the pad and a stage of 30 fF for the comparator
.subckt stage_linear inp inn op on vdd vss
cinput  inp    0      30e-15
rp      op     0      1e6
rn      on     0      1e6
.ends stage_linear

cpad    out    0      {cpad}
vref    ref    0      1.0
xload   out    ref    load_p  load_n  vdd  vss  stage_linear
