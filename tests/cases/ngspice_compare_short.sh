#!/bin/sh
# ==============================================================================
# ngspice_compare_short.sh    stand-in ngspice without the cascode figure
# ==============================================================================

echo "gm1_ms = 68.6"
echo "gm2_ms = 58.6"
echo "gmp_ms = 12.9"
echo "gain = 12.0"
echo "f3db_mhz = 1730"
echo "miller = 3.07"
echo "rin_ohm = 45.5"
echo "loop_pole_mhz = 1006"
echo "out_pole_mhz = 2872"
echo "nf_db = 3.5"
echo "s11_db = -20.0"
exit 0
