* ------------------------------------------------------------------
* inside.spice -- sense-gate and hold-rst just inside their limits
* ------------------------------------------------------------------

.subckt spectroscopy vdd vss in out rst ibias
X0 vdd__label3xt0 gate__label2xt0 sense__label1xt0 vdd__label3xt1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X1 out__label6xt0 hold__label0xt0 vdd__label3xt2 vss__label4xt0 sky130_fd_pr__nfet_05v0_nvt w=10 l=1
Rw0 sense sense__label1xt0 120.5
Rw1 hold hold__label0xt0 243.263
Cw0 sense__label1xt0 gate__label2xt0 0.99e-15
Cw1 hold__label0xn1 rst__label5xt0
+ 4.9e-16
Cw2 sense vdd__label3xt0 3e-15
Cw3 vss hold 1.0e-13
X9 x__a_1_1t0 ncas s2__a_2_1t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends spectroscopy
