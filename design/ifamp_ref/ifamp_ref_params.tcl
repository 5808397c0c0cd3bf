# ==============================================================================
# ifamp_ref_params.tcl    sizes of ifamp_ref, written by bhaws size
# ==============================================================================

# Written by 'bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18'
# from the amplifier's sizes, scaled by 4; do not edit. Finger counts
# are the amplifier's divided by 4 and resistances its multiplied by
# 4, with the same widths, lengths and segment lengths. Widths and
# lengths are in um.

set topology replica
set ratio    4
set params [dict create]

# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

#                           model        fingers       finger width       length
dict set params m1          {model nfet_01v8  fingers 67   finger_width 5.0  length 0.25}
dict set params m2          {model nfet_01v8  fingers 16   finger_width 5.0  length 0.15}
dict set params mp          {model pfet_01v8  fingers 13   finger_width 5.0  length 0.50}
dict set params mpb         {model pfet_01v8  fingers 1    finger_width 5.0  length 0.50}

# ------------------------------------------------------------------------------
# MOS capacitors
# ------------------------------------------------------------------------------

# mcf filters the gate of mp to VDD, mcc bypasses VCAS to VSS, mcref filters REF.
dict set params mcf         {model pfet_01v8  fingers 3    finger_width 5.0  length 5.00}
dict set params mcc         {model nfet_01v8  fingers 3    finger_width 5.0  length 5.00}
dict set params mcref       {model nfet_01v8  fingers 10   finger_width 5.0  length 5.00}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

# rout and mcref filter OUT into REF.
#                           width          segment length        segments      joined
dict set params rd          {width 2.85  segment_length 9.75   segments 1  joined parallel}
dict set params rfb         {width 2.85  segment_length 10.10  segments 2  joined series}
dict set params rx          {width 2.85  segment_length 6.10   segments 8  joined series}
dict set params rref        {width 2.85  segment_length 16.15  segments 8  joined series}
dict set params rfilt       {width 0.69  segment_length 14.90  segments 12 joined series}
dict set params rcas_top    {width 0.69  segment_length 25.40  segments 12 joined series}
dict set params rcas_bottom {width 0.69  segment_length 25.40  segments 20 joined series}
dict set params rout        {width 0.69  segment_length 42.15  segments 4  joined series}
