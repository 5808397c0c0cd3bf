#!/bin/sh
# ==============================================================================
# ngspice_cut.sh    stand-in ngspice whose figures are cut short
# ==============================================================================

# The real run, after which the file of its printed figures keeps only its
# first half of lines, as a full disk or a killed writer would leave it.
ngspice "$@" || exit
lines=$(wc -l < values.txt)
head -n $((lines / 2)) values.txt > values.half
mv values.half values.txt
