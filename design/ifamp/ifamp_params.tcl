# ==============================================================================
# ifamp_params.tcl    hand-written first cut, until bhaws size replaces it
# ==============================================================================

# Every size, finger count and segment count of the schematic and the layout
# comes from here. Widths and lengths are in um. A resistor is an array of
# equal res_high_po segments, joined in parallel or in series; the layout
# adds one dummy segment at each end of each array.

set params [dict create]

# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

#                   model        fingers       finger width       length
dict set params m1  {model nfet_01v8  fingers 180  finger_width 5.0  length 0.25}
dict set params m2  {model nfet_01v8  fingers 70   finger_width 5.0  length 0.15}
dict set params mp  {model pfet_01v8  fingers 60   finger_width 5.0  length 0.50}
dict set params mpb {model pfet_01v8  fingers 5    finger_width 5.0  length 0.50}

# ------------------------------------------------------------------------------
# MOS capacitors
# ------------------------------------------------------------------------------

# mcf filters the gate of mp to VDD, mcc bypasses VCAS to VSS.
dict set params mcf {model pfet_01v8  fingers 10   finger_width 5.0  length 5.0}
dict set params mcc {model nfet_01v8  fingers 10   finger_width 5.0  length 5.0}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

# rcas_top and rcas_bottom put VCAS at 5/8 of VDD, low enough to centre OUT
# in its driver window and high enough to keep m1 saturated at 1.71 V.

#                           width          segment length        segments      joined
dict set params rd          {width 2.85  segment_length 10.0   segments 4  joined parallel}
dict set params rfb         {width 2.85  segment_length 9.90   segments 2  joined parallel}
dict set params rx          {width 2.85  segment_length 7.50   segments 2  joined series}
dict set params rref        {width 2.85  segment_length 10.6   segments 2  joined series}
dict set params rfilt       {width 0.69  segment_length 20.0   segments 3  joined series}
dict set params rcas_top    {width 0.69  segment_length 25.0   segments 3  joined series}
dict set params rcas_bottom {width 0.69  segment_length 25.0   segments 5  joined series}
