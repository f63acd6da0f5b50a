* ------------------------------------------------------------------
* check_drive.spice -- M1 current at one found gate voltage
* ------------------------------------------------------------------

.control
option temp = @TEMP@
alter vsupply dc = @VDD@
alter vgate dc = @GATE@
op
let drain = i(vdrain)
echo golden drive_@POINT@ = $&drain
.endc
