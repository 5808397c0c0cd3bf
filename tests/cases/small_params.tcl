# ==============================================================================
# small_params.tcl    small parameter set for the schematic writer
# ==============================================================================

set params [dict create]

# ------------------------------------------------------------------------------
# transistors and capacitors
# ------------------------------------------------------------------------------

dict set params m1  {model nfet_01v8  fingers 4  finger_width 5.0  length 0.25}
dict set params m2  {model nfet_01v8  fingers 4  finger_width 5.0  length 0.15}
dict set params mp  {model pfet_01v8  fingers 2  finger_width 4.0  length 0.50}
dict set params mpb {model pfet_01v8  fingers 1  finger_width 2.0  length 0.50}
dict set params mcf {model pfet_01v8  fingers 1  finger_width 5.0  length 5.0}
dict set params mcc {model nfet_01v8  fingers 1  finger_width 5.0  length 5.0}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

dict set params rd          {width 2.85  segment_length 8.0   segments 3  joined parallel}
dict set params rfb         {width 2.85  segment_length 7.0   segments 1  joined parallel}
dict set params rx          {width 2.85  segment_length 9.0   segments 1  joined series}
dict set params rref        {width 2.85  segment_length 10.0  segments 1  joined series}
dict set params rfilt       {width 0.69  segment_length 20.0  segments 3  joined series}
dict set params rcas_top    {width 0.69  segment_length 15.0  segments 1  joined series}
dict set params rcas_bottom {width 0.69  segment_length 15.0  segments 2  joined series}
