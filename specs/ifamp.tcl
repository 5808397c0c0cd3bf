# ==============================================================================
# ifamp.tcl    sizing targets and design choices of ifamp
# ==============================================================================

set spec [dict create]

dict set spec cell     ifamp
dict set spec topology fbcascode
dict set spec limits   signoff/ifamp.limits.toml

# ------------------------------------------------------------------------------
# operating and test conditions
# ------------------------------------------------------------------------------

dict set spec supply 1.8

#                     resistance   coupling
dict set spec source {resistance 50  coupling dc}

# A driver that follows VQ of the replica takes it through this low-pass,
# so that the replica's noise at VQ stays off the signal (finding D1).
#                             resistance    capacitance
dict set spec driver {lowpass {resistance 10e3  capacitance 16e-12}}

# The benches load OUT with the pad and the comparator's input stage, a
# subcell of its schematic, whose INN sits on the replica's REF. The hand
# equations take the stage as the input capacitance that the comparator's
# sizer predicts with INN held, 40.1 fF at tt.
#                   pad         comparator
dict set spec load {pad 0.40e-12  comparator 40e-15}

#                         cell            stage
dict set spec comparator {cell preamp_latch  stage preamp}

# Wiring and the gate poly are not in the models. The wiring is that of
# the layout's extraction in the sign-off run at 862c087: at OUT, at IN
# but for its coupling to the cascode node X, that coupling, which Cgd1's
# Miller factor multiplies, and at X but for it (Sizer and prediction
# check of ifamp, Section 6.3). The sheet resistance is that of the kit's
# res_generic_po model, 48.2 ohm/sq at tt.
#                        at OUT         at IN             IN to X             at X             gate sheet
dict set spec estimates {wiring 86e-15  wiring_in 169e-15  wiring_in_x 47e-15  wiring_x 100e-15  gate_sheet 48.2}

# The comparator's reference comes from a replica of ifamp scaled down by
# the largest ratio of the list whose offset and noise meet their budgets.
# The offset is the sigma at the source from the mismatch of ifamp and its
# replica; with the comparator's own 5 mV row, 0.81 mV at the source, it
# stays within the system offset row of 1.2 mV. The noise at REF is held
# to a tenth of the comparator's 1 mV row, over the band from the
# decision rate's slow drift to the latch's bandwidth, and the current to
# half of ifamp's 6 mA row. The supply return is the one that Section 4.2
# of the plan names.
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

# Margin of each row over its limit, in the row's unit. The limits are read
# from the limits file; these margins hold the schematic's prediction clear
# of the losses that extraction adds (on the hand-written first cut at
# c1ffec4, NF rose 0.18 dB, S11 2.0 dB and the edge fell by 171 MHz at
# ss_hot).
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
# M1's 3.8 mA at gm/ID 18 keeps the supply under 6 mA at the fast and hot
# crossing at 1.89 V, where the load's current rises by a third; 4.3 mA
# at gm/ID 16 reached 6.47 mA there (Design iterations of ifamp, Section 8).
dict set spec choices {
    finger_width  5.0
    m1            {length 0.25  current 3.8e-3  vds 0.30}
    m2            {length 0.15  gmid 13.5}
    mp            {length 0.50  gmid 6.0}
    mirror        {ratio 12}
    loop_gain     13.0
    match         {resistance 45}
    out_level     1.0
    filter        {corner 2.5e6}
    divider       {current 18e-6  segments 8  width 0.69}
    mcf           {model pfet_01v8  fingers 10  finger_width 5.0  length 5.0}
    mcc           {model nfet_01v8  fingers 10  finger_width 5.0  length 5.0}
    rd            {width 2.85  segments 4  joined parallel}
    rfb           {width 2.85  segments 2  joined parallel}
    rx            {width 2.85  segments 2  joined series}
    rref          {width 2.85  segments 2  joined series}
    rfilt         {width 0.69  segments 3  joined series}
    rout          {width 0.69  segments 4  joined series}
    mcref         {model nfet_01v8  fingers 10  finger_width 5.0  length 5.0}
}
