* ------------------------------------------------------------------
* m1_reversed.spice -- channel with M1's drain and gate swapped
* ------------------------------------------------------------------
.subckt cell vdd vss in out rst ibias
XMI1 d1 sense tail vss sky130_fd_pr__nfet_05v0_nvt L=1 W=23.24 m=1
XMI2 d2 in tail vss sky130_fd_pr__nfet_05v0_nvt L=1 W=23.24 m=1
XM1 gate sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=4
.ends
