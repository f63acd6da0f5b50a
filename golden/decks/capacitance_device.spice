* ------------------------------------------------------------------
* capacitance_device.spice -- capacitance circuits of one device
* ------------------------------------------------------------------

* Strong inversion at L and 2L. Drain, source and bulk are tied, so the
* gate sees the whole channel, and the difference of the two lengths
* drops overlap and fringe.
xshort_@ID@ channel_short_@ID@ gate_short_@ID@ channel_short_@ID@ channel_short_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vchannel_short_@ID@  channel_short_@ID@  0  @SOURCE@
vgate_short_@ID@     gate_short_@ID@     0  @RAIL@  ac 1

xlong_@ID@ channel_long_@ID@ gate_long_@ID@ channel_long_@ID@ channel_long_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LONG@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vchannel_long_@ID@   channel_long_@ID@   0  @SOURCE@
vgate_long_@ID@      gate_long_@ID@      0  @RAIL@  ac 1

* Gate-drain in saturation
xsat_@ID@ drain_sat_@ID@ gate_sat_@ID@ source_sat_@ID@ source_sat_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsource_sat_@ID@  source_sat_@ID@  0  @SOURCE@
vgate_sat_@ID@    gate_sat_@ID@    0  @BIAS@
vdrain_sat_@ID@   drain_sat_@ID@   0  @RAIL@  ac 1

* Drain junction at the three hold voltages, device off
xoff1_@ID@ drain1_@ID@ source1_@ID@ source1_@ID@ bulk1_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsource1_@ID@  source1_@ID@  0  @SOURCE@
vbulk1_@ID@    bulk1_@ID@    0  @SOURCE@
vdrain1_@ID@   drain1_@ID@   0  @DRAIN1@  ac 1

xoff2_@ID@ drain2_@ID@ source2_@ID@ source2_@ID@ bulk2_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsource2_@ID@  source2_@ID@  0  @SOURCE@
vbulk2_@ID@    bulk2_@ID@    0  @SOURCE@
vdrain2_@ID@   drain2_@ID@   0  @DRAIN2@  ac 1

xoff3_@ID@ drain3_@ID@ source3_@ID@ source3_@ID@ bulk3_@ID@
+ sky130_fd_pr__@DEVICE@ L=@LENGTH@ W=@WIDTH@ nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsource3_@ID@  source3_@ID@  0  @SOURCE@
vbulk3_@ID@    bulk3_@ID@    0  @SOURCE@
vdrain3_@ID@   drain3_@ID@   0  @DRAIN3@  ac 1

.control
let short = -imag(i(vgate_short_@ID@))/omega
let long  = -imag(i(vgate_long_@ID@))/omega
let cgd   = imag(i(vgate_sat_@ID@))/omega
let cdb1  = imag(i(vbulk1_@ID@))/omega
let cdb2  = imag(i(vbulk2_@ID@))/omega
let cdb3  = imag(i(vbulk3_@ID@))/omega
echo golden cgg_@ID@ = $&short $&long
echo golden cgd_@ID@ = $&cgd
echo golden cdb_@ID@ = $&cdb1 $&cdb2 $&cdb3
.endc
