* reference: linear block with a known DC transfer
* ==============================================================================
* levels_network.sp    driver offset shift and headroom of a linear block
* ==============================================================================

* element values, read by tests/levels.test for the closed form
.param v_supply=1.8 r_top=3000 r_bottom=2000 a_out=-6 v_rest=5.32 a_node=0.5
.param offset=0

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

* The block biases IN at 0.72 V by a divider; OUT is v_rest + a_out*v(in),
* 1.0 V at rest, and the inner node X is a_node*v(in).
.subckt ifamp in out vdd vss
rtop    vdd      in       {r_top}
rbottom in       vss      {r_bottom}
eout    out      rest     in vss {a_out}
vrest   rest     vss      {v_rest}
ex      x        vss      in vss {a_node}
.ends

xdut    in       out      vdd      vss      ifamp
vdd     vdd      0        {v_supply}
vss     vss      0        0

* source, 50 ohm, offset from the quiescent input by {offset}
vs      base     0        dc 0 ac 1
voffset src      base     {offset}
rs      src      sense    50
vsense  sense    in       0

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
.include ../../lib/bhaws/measure/quiescent.sp
.include ../../lib/bhaws/measure/window.sp
.include ../../lib/bhaws/measure/shift.sp
.endc
.end
