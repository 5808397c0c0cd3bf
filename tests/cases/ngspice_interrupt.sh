#!/bin/sh
# ==============================================================================
# ngspice_interrupt.sh    stand-in ngspice that interrupts its build
# ==============================================================================

# The real run at process tt; at any other process it sends SIGINT to the
# build that started it, as Ctrl-C at the terminal would.
if grep -q '^\* bhaws lut: .*, process tt,' deck.sp; then
    exec ngspice "$@"
fi
kill -INT "$PPID"
exit 0
