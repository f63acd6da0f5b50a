Second runs for the process constant comparisons
* ------------------------------------------------------------------
* check.spice -- M1 at the found gate, square-law points
* ------------------------------------------------------------------

.lib @LIBRARY@ @CORNER@
.temp @TEMP@

xm1 drain gate supply supply sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=@UNITS@ m=@UNITS@

vsupply  supply  0  @VDD@
vdrain   drain   0  @DRAIN@
vgate    gate    0  @VDD@

@NETLIST@

.control
@STEPS@
quit
.endc
.end
