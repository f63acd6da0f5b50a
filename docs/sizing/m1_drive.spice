* m1_drive.spice -- gate voltage of the four M1 units at the full slope
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=3.3
.temp 27
Vs s 0 {supply}
Vg g 0 0
Vd d 0 1.5
XM1 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 m=4
.control
set num_threads=1
dc vg 0 3.3 0.005
meas dc gate_full when i(vd)=7.5e-6
.endc
.end
