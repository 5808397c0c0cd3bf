#!/bin/sh
# ==============================================================================
# ngspice_compare_garbled.sh    stand-in ngspice with one broken figure
# ==============================================================================

echo "gm1_ms = 68.6"
echo "gm2_ms = 58.6"
echo "gmp_ms = 12.9"
echo "gain = 12.0.1"
echo "f3db_mhz = 1730"
echo "miller = 3.07"
echo "rin_ohm = 45.5"
echo "loop_pole_mhz = 1006"
echo "out_pole_mhz = 2872"
echo "nf_db = 3.5"
echo "s11_db = -20.0"
echo "rout_cascode_kohm = 10.0"
exit 0
