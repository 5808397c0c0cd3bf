#!/bin/sh
# ==============================================================================
# ngspice_short.sh    stand-in ngspice that stops after two points
# ==============================================================================

# Exits 0, as ngspice does after most errors inside .control.
echo "lut_point 0.15 0.3 0 0.4 1e-6 1e-5 1e-6 1.2e-5 5e-15 3e-15 1e-15 2e-15 3e-15 0.5 0.05 1e-12 1e-13"
echo "lut_point 0.15 0.3 0 0.7 1e-5 1e-4 1e-5 1.2e-4 5e-15 3e-15 1e-15 2e-15 3e-15 0.5 0.05 1e-12 1e-13"
exit 0
