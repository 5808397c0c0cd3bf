#!/bin/sh
# ==============================================================================
# ngspice_fail_late.sh    stand-in ngspice that fails after process tt
# ==============================================================================

# The real run at process tt, whose table is then written beside the old
# one; at any other process the run fails with status 3.
if grep -q '^\* bhaws lut: .*, process tt,' deck.sp; then
    exec ngspice "$@"
fi
echo "Error: stand-in run failed" >&2
exit 3
