* ------------------------------------------------------------------
* channel.spice -- instance names of a sized channel for deck tests
* ------------------------------------------------------------------
.subckt test vdd vss in out rst ibias
XMP1 d1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 m=10
XMC1 f1 pcas d1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 m=4
XMN3 f1 ncas s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 m=2
XML1 s1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 m=4
XMP2 d2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 m=10
XMC2 x pcas d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 m=4
XMN4 x ncas s2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 m=2
XML2 s2 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 m=4
XMI1 d1 sense tail vss sky130_fd_pr__nfet_05v0_nvt L=1
+ W=23.24 m=1
XMI2 d2 in tail vss sky130_fd_pr__nfet_05v0_nvt L=1
+ W=23.24 m=1
XMT tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 m=14
XMS gate ncas x vss sky130_fd_pr__nfet_05v0_nvt L=1 W=16 m=1
XRP[1] rp[0] vdd vss sky130_fd_pr__res_high_po_0p35 L=20 m=1
XRP[0] gate rp[0] vss sky130_fd_pr__res_high_po_0p35 L=20 m=1
XM1 sense gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=4
XRH hold sense vss sky130_fd_pr__res_high_po_0p35 L=2.94 m=1
XCH hold vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=4 m=4
XMR hold rst vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 m=1
.ends test
