* ==============================================================================
* bench_circuit.sp    parts stand-in between its source and a Miller stage
* ==============================================================================

* The comparator's stage is 20 fF at its input and 5 fF to an output that
* follows the input at a gain of -4, so that its input takes 45 fF only
* while its output is left free.
.include ../../../build/ifamp/ifamp.spice
.param vdd=1.8
.param offset=0
.param rsource=50
.param cpad=0.40e-12

.subckt stage_miller inp inn op on vdd vss
cinput  inp    0      20e-15
cmiller inp    op     5e-15
egain   op     0      inp    inn    -4
rn      on     0      1e6
.ends stage_miller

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

* load: the pad and the stage, its second input on REF
cpad    out    0      {cpad}
vref    ref    0      1.0
xload   out    ref    load_p  load_n  vdd  vss  stage_miller
