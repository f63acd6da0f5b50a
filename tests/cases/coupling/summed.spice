* ------------------------------------------------------------------
* summed.spice -- two pieces per pair, only their sum past
* ------------------------------------------------------------------

* Each piece is inside its limit, and sense-gate and hold-x are
* written once in each order.
.subckt spectroscopy vdd vss in out rst ibias
X0 vdd__label3xt0 gate__label2xt0 sense__label1xt0 vdd__label3xt1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X1 out__label6xt0 hold__label0xt0 vdd__label3xt2 vss__label4xt0 sky130_fd_pr__nfet_05v0_nvt w=10 l=1
Cw0 sense__label1xt0 gate__label2xt0 6e-16
Cw1 gate__label2xn4 sense 4.5e-16
Cw2 hold__label0xt0 x__a_13663_232t1 3e-16
Cw3 x__a_13663_232n2 hold__label0xn1 2.5e-16
X9 x__a_1_1t0 ncas s2__a_2_1t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends spectroscopy
