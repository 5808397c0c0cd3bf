# ==============================================================================
# ifamp_params.tcl    sizes of ifamp, written by bhaws size
# ==============================================================================

# Written by 'bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18'
# from the device and resistor tables; do not edit. Every size, finger count
# and segment count of the schematic and the layout comes from here. Widths
# and lengths are in um. A resistor is an array of equal res_high_po
# segments, joined in parallel or in series; the layout adds one dummy
# segment at each end of each array.

set params [dict create]

# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

#                           model        fingers       finger width       length
dict set params m1          {model nfet_01v8  fingers 268  finger_width 5.0  length 0.25}
dict set params m2          {model nfet_01v8  fingers 64   finger_width 5.0  length 0.15}
dict set params mp          {model pfet_01v8  fingers 52   finger_width 5.0  length 0.50}
dict set params mpb         {model pfet_01v8  fingers 4    finger_width 5.0  length 0.50}

# ------------------------------------------------------------------------------
# MOS capacitors
# ------------------------------------------------------------------------------

# mcf filters the gate of mp to VDD, mcc bypasses VCAS to VSS.
dict set params mcf         {model pfet_01v8  fingers 12   finger_width 5.0  length 5.00}
dict set params mcc         {model nfet_01v8  fingers 12   finger_width 5.0  length 5.00}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

#                           width          segment length        segments      joined
dict set params rd          {width 2.85  segment_length 9.75   segments 4  joined parallel}
dict set params rfb         {width 2.85  segment_length 10.10  segments 2  joined parallel}
dict set params rx          {width 2.85  segment_length 6.10   segments 2  joined series}
dict set params rref        {width 2.85  segment_length 16.15  segments 2  joined series}
dict set params rfilt       {width 0.69  segment_length 14.90  segments 3  joined series}
dict set params rcas_top    {width 0.69  segment_length 25.40  segments 3  joined series}
dict set params rcas_bottom {width 0.69  segment_length 25.40  segments 5  joined series}
