* ------------------------------------------------------------------
* no_hold.spice -- netlist without a hold net
* ------------------------------------------------------------------

.subckt spectroscopy vdd vss in out rst ibias
X0 vdd__label3xt0 gate__label2xt0 sense__label1xt0 vdd__label3xt1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Cw0 sense__label1xt0 gate__label2xt0 4e-16
Cw1 out__label6xt0 rst__label5xt0 2e-16
X9 x__a_1_1t0 ncas s2__a_2_1t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends spectroscopy
