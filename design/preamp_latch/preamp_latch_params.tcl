# ==============================================================================
# preamp_latch_params.tcl    sizes of preamp_latch, written by bhaws size
# ==============================================================================

# Written by 'bhaws size preamp_latch -from ifamp -noise-source .noise'
# from the device and resistor tables and the amplifier's noise bench;
# do not edit. Widths and lengths are in um. A resistor is an array of
# equal res_high_po segments, joined in parallel or in series.

set topology preamp_latch
set params [dict create]

# ------------------------------------------------------------------------------
# preamplifier
# ------------------------------------------------------------------------------

#                      model        fingers      finger width       length
dict set params m1a    {model nfet_01v8  fingers 13  finger_width 2.0  length 0.15}
dict set params m1b    {model nfet_01v8  fingers 13  finger_width 2.0  length 0.15}
dict set params mt     {model nfet_01v8  fingers 260 finger_width 2.0  length 0.50}
dict set params mb     {model nfet_01v8  fingers 33  finger_width 2.0  length 0.50}

# ------------------------------------------------------------------------------
# latch
# ------------------------------------------------------------------------------

#                      model        fingers      finger width       length
dict set params ms     {model nfet_01v8  fingers 4   finger_width 2.0  length 0.15}
dict set params m2a    {model nfet_01v8  fingers 2   finger_width 2.0  length 0.15}
dict set params m2b    {model nfet_01v8  fingers 2   finger_width 2.0  length 0.15}
dict set params m3a    {model nfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params m3b    {model nfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params m4a    {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params m4b    {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params m5a    {model pfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params m5b    {model pfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params m6a    {model pfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params m6b    {model pfet_01v8  fingers 1   finger_width 1.0  length 0.15}

# ------------------------------------------------------------------------------
# SR latch
# ------------------------------------------------------------------------------

#                      model        fingers      finger width       length
dict set params mia_n  {model nfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params mib_n  {model nfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params mia_p  {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params mib_p  {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params msa_n1 {model nfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params msa_n2 {model nfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params msb_n1 {model nfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params msb_n2 {model nfet_01v8  fingers 1   finger_width 1.0  length 0.15}
dict set params msa_p1 {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params msa_p2 {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params msb_p1 {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}
dict set params msb_p2 {model pfet_01v8  fingers 1   finger_width 2.0  length 0.15}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

#                      width          segment length       segments      joined
dict set params rla    {width 1.41  segment_length 5.05   segments 2  joined series}
dict set params rlb    {width 1.41  segment_length 5.05   segments 2  joined series}
dict set params rb     {width 0.69  segment_length 24.55  segments 2  joined series}
