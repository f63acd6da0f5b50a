M1 drive at the gate that Eq. 1 predicts
* ------------------------------------------------------------------
* drive.spice -- M1's current at Eq. 1 gate, drain at input_max
* ------------------------------------------------------------------
* Stand-ins of this bench only: ideal sources hold the gate at the Eq. 1
* gate of the drive point and the sense node, M1's drain, at input_max.
* The current through the sense source is M1's drain current.

@HEADER@
.temp @TEMP@
@OPTIONS@
.include @NETLIST@

vsupply  vdd   0  @VDD@
ibias    vdd   ibias  @IBIAS@
vin      in    0  @BASELINE@
vrst     rst   0  0
vgate    xdut.gate   0  @GATE@
vsense   xdut.sense  0  @DRAIN@

xdut vdd 0 in out rst ibias @CELL@

.control
set numdgt=10
op
let current = i(vsense)
echo golden current = $&current
quit
.endc
.end
