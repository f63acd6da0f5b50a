* ------------------------------------------------------------------
* drive_point.spice -- M1 gate sweep at one temperature
* ------------------------------------------------------------------

.control
option temp = @TEMP@
alter vsupply dc = @VDD@
dc vgate @VDD@ 0 -@STEP@
let gate  = v(gate)
let drain = i(vdrain)
echo golden gate_@POINT@ = $&gate
echo golden drain_@POINT@ = $&drain
.endc
