Gate sweeps of MOS devices in saturation
* ------------------------------------------------------------------
* sweep.spice -- drain current against gate voltage
* ------------------------------------------------------------------

.lib @LIBRARY@ @CORNER@
.temp @TEMP@

* The |Vgs| of every device follows vsweep.
vsweep sweep 0 0

@NETLIST@

.control
dc vsweep 0 @VDD@ @STEP@
@STEPS@
quit
.endc
.end
