# ==============================================================================
# preamp_latch.tcl    sizing targets and design choices of the comparator
# ==============================================================================

set spec [dict create]

dict set spec cell     preamp_latch
dict set spec topology preamp_latch
dict set spec limits   signoff/preamp_latch.limits.toml

# ------------------------------------------------------------------------------
# operating and test conditions
# ------------------------------------------------------------------------------

dict set spec supply 1.8
dict set spec clock  500e6

# The function bench steps the differential input by this much either way
# around the common level, for a count of clock cycles on each side.
#                       step     cycles
dict set spec function {step 2e-3  cycles 4}

# The offset bench bisects the differential input over +-span in a fixed
# count of steps, each a transient of a few clock cycles; the resolution
# is 2 span / 2^steps, 20 uV here.
#                     span      steps     cycles
dict set spec offset {span 0.04  steps 12  cycles 2}

# The system's offset is searched at the source of ifamp, whose gain of
# about six puts it near a sixth of the comparator's; the resolution is
# 5 uV here.
#                     span      steps
dict set spec system {span 0.01  steps 12}

# Wiring at each preamplifier output is not in the models.
#                        wiring
dict set spec estimates {wiring 10e-15}

# ------------------------------------------------------------------------------
# targets
# ------------------------------------------------------------------------------

#                     gain      bandwidth
dict set spec preamp {gain 6.0  bandwidth 1.0e9}

# The preamplifier may add this fraction of the amplifier's own output
# noise power, both read at the noise frequency. The noise row is measured
# by counting ones at offsets that are multiples of the predicted sigma.
dict set spec noise {
    fraction         0.5
    frequency        100e6
    step             5e-12
    offsets          {-2 -1 -0.5 0 0.5 1 2}
    count            64
    latch_frequency  1e9
    static_length    400e-9
}

# Margin of the noise row over its limit, in mV; the offset row has
# mismatch samples, which the hand equations do not predict.
#                    row     margin
dict set spec margins {
                     noise   0.3
}

# ------------------------------------------------------------------------------
# design choices
# ------------------------------------------------------------------------------

# The input pair sets gm from the noise budget at its gm/ID; the loads set
# the gain, the tail its current. The latch and the SR latch are drawn at
# the sizes below, the clock switch at twice the latch pair. The tail's
# gm/ID of 20 keeps it 0.1 V out of triode at the slow passives crossing,
# where gm/ID 16 left 0.094 V (Comparator preamp_latch, Section 5.1).
dict set spec choices {
    finger_width  2.0
    pair          {length 0.15  gmid 16}
    tail          {length 0.50  gmid 20}
    mirror        {ratio 8}
    load          {width 1.41  segments 2  joined series}
    reference     {width 0.69  segments 2  joined series}
    latch_pair    {model nfet_01v8  fingers 2  finger_width 2.0  length 0.15}
    cross_n       {model nfet_01v8  fingers 1  finger_width 2.0  length 0.15}
    cross_p       {model pfet_01v8  fingers 1  finger_width 2.0  length 0.15}
    precharge     {model pfet_01v8  fingers 1  finger_width 1.0  length 0.15}
    buffer_n      {model nfet_01v8  fingers 1  finger_width 1.0  length 0.15}
    buffer_p      {model pfet_01v8  fingers 1  finger_width 2.0  length 0.15}
    sr_n          {model nfet_01v8  fingers 1  finger_width 1.0  length 0.15}
    sr_p          {model pfet_01v8  fingers 1  finger_width 2.0  length 0.15}
}
