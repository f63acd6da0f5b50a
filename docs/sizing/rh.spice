* rh.spice -- resistance of the Rh strip at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 b 0 1
XRH b 0 0 sky130_fd_pr__res_high_po_0p35 L=3.4 mult=1
.control
op
print -1/i(v1)
.endc
.end
