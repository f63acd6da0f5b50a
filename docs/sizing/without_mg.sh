#!/bin/sh
# ------------------------------------------------------------------
# without_mg.sh -- channel netlist with the Mg diode removed
# ------------------------------------------------------------------
set -e
mkdir -p ../../build/sizing
awk '/^XMG /{skip=1; next} skip && /^\+/ {next} {skip=0; print}' \
    ../../build/spectroscopy/spectroscopy.spice > ../../build/sizing/without_mg.spice
