* ------------------------------------------------------------------
* check_square_law.spice -- Id above the fit window, model vth
* ------------------------------------------------------------------

* Saturated at a gate voltage above the fit window
xcheck_@ID@ drain_check_@ID@ gate_check_@ID@ source_@ID@ source_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdrain_check_@ID@  drain_check_@ID@  0  @RAIL@
vgate_check_@ID@   gate_check_@ID@   0  @CHECK@

* Saturated in the middle of the fit window
xmiddle_@ID@ drain_middle_@ID@ gate_middle_@ID@ source_@ID@ source_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdrain_middle_@ID@  drain_middle_@ID@  0  @RAIL@
vgate_middle_@ID@   gate_middle_@ID@   0  @MIDDLE@

vsource_@ID@ source_@ID@ 0 @SOURCE@

.control
option temp = @TEMP@
op
let drain = i(vdrain_check_@ID@)
let vth   = @m.xmiddle_@ID@.msky130_fd_pr__@DEVICE@[vth]
echo golden square_law_@ID@ = $&drain
echo golden vth_@ID@ = $&vth
.endc
