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

# The comparator's input is a 30 fF stand-in until its schematic exists.
#                   pad         comparator
dict set spec load {pad 0.40e-12  comparator 30e-15}

# Wiring and the gate poly are not in the models. The sheet resistance is
# that of the kit's res_generic_po model, 48.2 ohm/sq at tt.
#                        wiring        gate sheet
dict set spec estimates {wiring 50e-15  gate_sheet 48.2}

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
dict set spec choices {
    finger_width  5.0
    m1            {length 0.25  current 4.3e-3  vds 0.30}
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
}
