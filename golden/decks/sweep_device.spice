* ------------------------------------------------------------------
* sweep_device.spice -- one device of the gate sweep
* ------------------------------------------------------------------

xdut_@ID@ drain_@ID@ gate_@ID@ source_@ID@ source_@ID@ sky130_fd_pr__@DEVICE@
+ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsource_@ID@  source_@ID@  0  @SOURCE@
vdrain_@ID@   drain_@ID@   0  @RAIL@
egate_@ID@    gate_@ID@    source_@ID@  sweep 0  @POLARITY@

.control
let gate  = v(gate_@ID@)
let drain = i(vdrain_@ID@)
echo golden gate_@ID@ = $&gate
echo golden drain_@ID@ = $&drain
.endc
