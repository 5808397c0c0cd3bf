#!/bin/sh
# ==============================================================================
# ngspice_short.sh    stand-in ngspice that stops after two points
# ==============================================================================

# Two lengths' figures at the first two points of lut.test's small grid.
# Exits 0, as ngspice does after most errors inside .control.
for vgs in 0.4 0.7; do
    for index in 1 2; do
        for source in vgd vgg vdd vdg vsd vsg; do
            echo "$source$index#branch = -1e-05,2e-09"
        done
    done
    echo "lut_point 0.3 0 $vgs 1e-6 0.5 0.05 1e-12 1e-13 1e-6 0.5 0.05 1e-12 1e-13"
done >> values.txt
exit 0
