# ==============================================================================
# ifamp_ref_params.tcl    sizes of ifamp_ref, written by bhaws size
# ==============================================================================

# Written by 'bhaws size fbcascode -spec specs/ifamp.tcl -gmid 16'
# from the amplifier's sizes, scaled by 2; do not edit. Finger counts
# are the amplifier's divided by 2 and resistances its multiplied by
# 2, with the same widths, lengths and segment lengths. Widths and
# lengths are in um.

set topology replica
set ratio    2
set params [dict create]

# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

#                           model        fingers       finger width       length
dict set params m1          {model nfet_01v8  fingers 94   finger_width 5.0  length 0.25}
dict set params m2          {model nfet_01v8  fingers 35   finger_width 5.0  length 0.15}
dict set params mp          {model pfet_01v8  fingers 32   finger_width 5.0  length 0.50}
dict set params mpb         {model pfet_01v8  fingers 3    finger_width 5.0  length 0.50}

# ------------------------------------------------------------------------------
# MOS capacitors
# ------------------------------------------------------------------------------

# mcf filters the gate of mp to VDD, mcc bypasses VCAS to VSS, mcref filters REF.
dict set params mcf         {model pfet_01v8  fingers 5    finger_width 5.0  length 5.00}
dict set params mcc         {model nfet_01v8  fingers 5    finger_width 5.0  length 5.00}
dict set params mcref       {model nfet_01v8  fingers 10   finger_width 5.0  length 5.00}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

# rout and mcref filter OUT into REF.
#                           width          segment length        segments      joined
dict set params rd          {width 2.85  segment_length 9.85   segments 2  joined parallel}
dict set params rfb         {width 2.85  segment_length 10.05  segments 1  joined parallel}
dict set params rx          {width 2.85  segment_length 7.25   segments 4  joined series}
dict set params rref        {width 2.85  segment_length 9.70   segments 4  joined series}
dict set params rfilt       {width 0.69  segment_length 15.95  segments 6  joined series}
dict set params rcas_top    {width 0.69  segment_length 25.40  segments 6  joined series}
dict set params rcas_bottom {width 0.69  segment_length 25.40  segments 10 joined series}
dict set params rout        {width 0.69  segment_length 42.15  segments 4  joined series}
