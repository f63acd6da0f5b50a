* ------------------------------------------------------------------
* order.spice -- unequal couplings written in both orders
* ------------------------------------------------------------------

* The couplings of sense are written smallest first, those of hold
* largest first.
.subckt spectroscopy vdd vss in out rst ibias
X1 out__label6xt0 hold__label0xt0 vdd__label3xt2 vss__label4xt0 sky130_fd_pr__nfet_05v0_nvt w=10 l=1
Cw0 sense__label1xt0 vdd__label3xt0 1e-16
Cw1 pb__a_996_232t3 sense__label1xt1 2e-16
Cw2 sense vss__label4xt3 3e-16
Cw3 hold__label0xt0 vss 3e-15
Cw4 out__label6xt1 hold 2e-15
Cw5 hold__label0xn2 vdd__label3xt5 1e-15
X8 gate__a_3_1t0 rst__a_4_1t0 in__a_5_1t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X9 x__a_1_1t0 ncas s2__a_2_1t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends spectroscopy
