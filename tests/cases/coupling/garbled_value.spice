* ------------------------------------------------------------------
* garbled_value.spice -- capacitance that is not a number
* ------------------------------------------------------------------

.subckt spectroscopy vdd vss in out rst ibias
Cw0 sense__label1xt0 gate__label2xt0 0.4e-15x
Cw1 hold__label0xn1 rst__label5xt0 2e-16
X9 x__a_1_1t0 ncas s2__a_2_1t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends spectroscopy
