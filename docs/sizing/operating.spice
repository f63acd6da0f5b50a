Channel operating point while tracking a DC input
* ------------------------------------------------------------------
* operating.spice -- node voltages and saturation margins
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@
.include @NETLIST@

vsupply  vdd   0      @VDD@
ibias    vdd   ibias  10u
vrst     rst   0      0
vin      in    0      @LEVEL@
cload    out   0      1p

* A DC current out of the hold node stands for Ch charging at a given
* slope, so the loop tracks the input with M1 carrying that current.
iload    xdut.hold  0  @LOAD@

xdut vdd 0 in out rst ibias spectroscopy

.control
set numdgt=10
@STEPS@
quit
.endc
.end
