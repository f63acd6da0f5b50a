Gate, overlap and drain junction capacitance of MOS devices
* ------------------------------------------------------------------
* capacitance.spice -- Cgg at two lengths, Cgd and Cdb
* ------------------------------------------------------------------

.lib @LIBRARY@ @CORNER@
.temp @TEMP@

* Every circuit has its own sources, so one AC run measures them all.
@NETLIST@

.control
ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2*pi*@FREQUENCY@
@STEPS@
quit
.endc
.end
