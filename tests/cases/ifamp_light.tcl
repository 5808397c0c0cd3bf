# ==============================================================================
# ifamp_light.tcl    second design of fbcascode, for bhaws compare
# ==============================================================================

# A second design of ifamp's topology, with a lighter pad and other design
# choices, on which bhaws compare sets the hand equations against ngspice.

set spec [dict create]

dict set spec cell     ifamp_light
dict set spec topology fbcascode
dict set spec limits   signoff/ifamp.limits.toml

# ------------------------------------------------------------------------------
# operating and test conditions
# ------------------------------------------------------------------------------

dict set spec supply 1.8

#                     resistance   coupling
dict set spec source {resistance 50  coupling dc}

# A driver that follows VQ of the replica takes it through this low-pass,
# so that the replica's noise at VQ stays off the signal.
#                             resistance    capacitance
dict set spec driver {lowpass {resistance 10e3  capacitance 16e-12}}

# The benches load OUT with the pad and the comparator's input stage, a
# subcell of its schematic, whose INN sits on the replica's REF. The hand
# equations take the stage as the input capacitance that the comparator's
# sizer predicts with INN held, 40.1 fF at tt. The pad is half of ifamp's.
#                   pad         comparator
dict set spec load {pad 0.20e-12  comparator 40e-15}

#                         cell            stage
dict set spec comparator {cell preamp_latch  stage preamp}

# Wiring and the gate poly are not in the models. This design has no
# layout, so the wiring is ifamp's; the sheet resistance is that of the
# kit's res_generic_po model, 48.2 ohm/sq at tt.
#                        at OUT         at IN             IN to X             at X             gate sheet
dict set spec estimates {wiring 86e-15  wiring_in 169e-15  wiring_in_x 47e-15  wiring_x 100e-15  gate_sheet 48.2}

# The comparator's reference comes from a replica scaled down by the
# largest ratio of the list whose offset and noise meet their budgets, as
# for ifamp: the offset at the source, the noise at REF over the band, and
# the current to half of the 6 mA supply row.
#                        value
dict set spec replica {
    ratios         {1 2 4 8}
    offset         0.88e-3
    noise          0.1e-3
    current        3e-3
    band           {1e6 1e9}
    corner         1e6
    supply_return  0.5
}

# ------------------------------------------------------------------------------
# targets
# ------------------------------------------------------------------------------

# Margin of each row over its limit, in the row's unit; those of ifamp.
#                    row      margin
dict set spec margins {
                     gain     2.0
                     f3db     300
                     peaking  0.5
                     s11      2.5
                     nf       0.3
                     idd      0.5
}

# ------------------------------------------------------------------------------
# design choices
# ------------------------------------------------------------------------------

# M1 sets the current and, through -gmid, its gm/ID; its VDS is the
# cascode node. M2 and the load MP are sized by gm/ID at that current.
# The loop gain v(OUT)/v(IN) and the output level fix Rfb, Rx and RD.
# The input resistance rises at ss_hot, so the match at tt sits below 50
# ohm. MP at gm/ID 3.5 holds its gate low and RREF near 500 ohm, whose two
# segments in series would be shorter than 1 um.
dict set spec choices {
    finger_width  5.0
    m1            {length 0.50  current 3.2e-3  vds 0.30}
    m2            {length 0.15  gmid 12.0}
    mp            {length 0.50  gmid 3.5}
    mirror        {ratio 12}
    loop_gain     18.0
    match         {resistance 38}
    out_level     1.0
    filter        {corner 2.5e6}
    divider       {current 18e-6  segments 8  width 0.69}
    mcf           {model pfet_01v8  fingers 10  finger_width 5.0  length 5.0}
    mcc           {model nfet_01v8  fingers 10  finger_width 5.0  length 5.0}
    rd            {width 2.85  segments 4  joined parallel}
    rfb           {width 2.85  segments 2  joined parallel}
    rx            {width 2.85  segments 2  joined series}
    rref          {width 2.85  segments 2  joined parallel}
    rfilt         {width 0.69  segments 3  joined series}
    rout          {width 0.69  segments 4  joined series}
    mcref         {model nfet_01v8  fingers 10  finger_width 5.0  length 5.0}
}
