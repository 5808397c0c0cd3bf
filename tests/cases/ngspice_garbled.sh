#!/bin/sh
# ==============================================================================
# ngspice_garbled.sh    stand-in ngspice that prints a broken point
# ==============================================================================

# The first point of lut.test's small grid, with one current not a number.
for index in 1 2; do
    for source in vgd vgg vdd vdg vsd vsg; do
        if [ "$source$index" = vdd1 ]; then
            echo "vdd1#branch = nan,2e-09"
        else
            echo "$source$index#branch = -1e-05,2e-09"
        fi
    done
done >> values.txt
echo "lut_point 0.3 0 0.4 1e-6 0.5 0.05 1e-12 1e-13 1e-6 0.5 0.05 1e-12 1e-13" >> values.txt
exit 0
