# ------------------------------------------------------------------
# xschemrc -- the kit's settings and this folder's views
# ------------------------------------------------------------------

# The kit's symbols and devices, then this folder, where the testbenches
# find the channel's symbol and filled schematic.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
