* ------------------------------------------------------------------
* merge_garbled.spice -- garbled resistor inside vdd
* ------------------------------------------------------------------

.subckt spectroscopy vdd vss in out rst ibias
X0 out__a_100_200t0 in vdd__label3xt1 vdd__label3xt2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
Rw0 vdd vdd__label3xt1 12.5
Rw1 vdd__label3xt1 vdd__label3xt2 3.25ohm
Rw4 vdd__label3xt2 out__a_100_200t0 1e3
.ends spectroscopy
