OTA sink current at the full-slope gate voltage, Mg removed
* ------------------------------------------------------------------
* sink.spice -- current the OTA draws from gate, input overdriven
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@
.include @NETLIST@

vsupply  vdd      0          @VDD@
ibias    vdd      ibias      10u
vrst     rst      0          0
vsense   xdut.sense 0        @LEVEL@
vforce   xdut.gate  0        @GATE@
vin      in       0          @LEVEL@

xdut vdd 0 in out rst ibias spectroscopy

.control
set numdgt=10
@STEPS@
quit
.endc
.end
