#!/bin/sh
# ==============================================================================
# ngspice_model_fit.sh    stand-in ngspice of the fit, broken as asked
# ==============================================================================

# STAND_IN_FAULT picks the fault: garbled prints a broken figure, short
# leaves one out, table writes a broken response and notable writes none.
fault=${STAND_IN_FAULT:-}

if [ "$fault" = garbled ]; then
    echo "in_v = 0.75.1"
else
    echo "in_v = 0.7506"
fi
if [ "$fault" != short ]; then
    echo "out_v = 1.0000"
fi
echo "idd_ma = 4.868"
echo "supply_v = 1.8"
echo "rs_ohm = 50"
echo "load_f = 4.3e-13"
echo "output_ohm = 103.0"
echo "added_flicker_v2 = 1.6e-14"
echo "added_white_v2 = 3.5e-17"

# response table of the ac deck
if grep -q '^wrdata' deck.sp && [ "$fault" != notable ]; then
    echo " frequency impedance_real impedance_imaginary transfer_real transfer_imaginary gain_real gain_imaginary" > response.txt
    echo " 1.0e6 45.5 0.55 -12.22 0.09 -12.83 0.18" >> response.txt
    if [ "$fault" = table ]; then
        echo " 1.1e6 45.5 0.60 -12.21 0.10 abc 0.20" >> response.txt
    else
        echo " 1.1e6 45.5 0.60 -12.21 0.10 -12.81 0.20" >> response.txt
    fi
fi
exit 0
