#!/bin/sh
# ==============================================================================
# ngspice_exit.sh    stand-in ngspice that fails with status 3
# ==============================================================================

echo "Error: stand-in run failed" >&2
exit 3
