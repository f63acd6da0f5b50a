OTA gain and capacitance at the mirror gate, Mg removed
* ------------------------------------------------------------------
* gain.spice -- A0,max and Cg at held gate, over input levels
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@
.include @NETLIST@

vsupply  vdd      0          @VDD@
ibias    vdd      ibias      10u
vrst     rst      0          0
vsense   xdut.sense 0        @LEVEL@
vtarget  target   0          @GATE@

* The servo sets the input offset that holds gate at the target. Its
* output is shorted to ground at every AC frequency by the 1 GF
* capacitor, so the AC source alone drives the input.
bservo   servo    0          V = v(xdut.sense) + @SERVO@*(v(xdut.gate) - v(target))
rservo   servo    held       1
cservo   held     0          1e9
vstim    in       held       dc 0 ac 1
iprobe   0        xdut.gate  dc 0 ac 0

xdut vdd 0 in out rst ibias spectroscopy

.control
set numdgt=10
@STEPS@
quit
.endc
.end
