#!/bin/sh
# ==============================================================================
# ngspice_model_check_short.sh    stand-in ngspice of the check without NF
# ==============================================================================

echo "gain_db = 21.59"
echo "f3db_mhz = 1726.6"
echo "peaking_db = 0"
echo "s11_db = -21.07"
echo "idd_ma = 4.868"
echo "in_v = 0.7506"
exit 0
