* ------------------------------------------------------------------
* merge.spice -- supply pieces, inner resistors and a signal net
* ------------------------------------------------------------------

.subckt spectroscopy vdd vss in out rst ibias
X0 out__a_100_200t0 in vdd__label3xt1 vdd__label3xt2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X1 out__a_100_200t0 in vss__label4xt1 vss__label4xt2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
Rw0 vdd vdd__label3xt1 12.5
Rw1 vdd__label3xt1 vdd__label3xt2 3.25
Rw2 vss__label4xt1 vss 7.5
Rw3 vss__label4xt2
+ vss__label4xt1 0.75
Rw4 vdd__label3xt2 out__a_100_200t0 1e3
Rw5 out__a_100_200t0 out 2.0
Cw0 vdd__label3xt1 vdd__label3xt2 1e-15
Cw1 vdd__label3xt2 vss__label4xt1 2e-15
Cw2 out__a_100_200t0 vss__label4xt2 3e-15
Cw3 vss vss__label4xt2 4e-15
.ends spectroscopy
