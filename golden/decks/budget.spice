Measured inputs of the refined budget terms
* ------------------------------------------------------------------
* budget.spice -- slow-peak points, edge charges, M1 turn-off charge
* ------------------------------------------------------------------
* xdut holds M1 at the current of a slow peak, drawn from the hold
* node by isink, so that the loop itself sets the gate and the input
* offset. xafter is the same channel after the falling edge, its input
* at the baseline and its sense node held where xdut's sits. The pair
* probe is the hold-side input device alone, moved from the first
* state to the second while its gate charge is integrated. The M1
* probe is M1 alone, its drain held at a level while its gate moves,
* with the charge into its drain integrated.

@HEADER@
.temp @TEMP@
.include @NETLIST@

.param gate = 0  source_before = 0  source_after = 0  drain_before = 0  drain_after = 0
.param m1_from = @VDD@  m1_to = @VDD@  m1_drain = @BASELINE@

vsupply  vdd     0  @VDD@
ibias    vdd     ibias  @IBIAS@
ibias_a  vdd     ibias_a  @IBIAS@
vrst     rst     0  0
vin      in      0  @BASELINE@
vbase    base    0  @BASELINE@
isink    xdut.hold  0  1n
vheld    xafter.sense  0  @BASELINE@

xdut    vdd 0 in   out   rst ibias   @CELL@
xafter  vdd 0 base out_a rst ibias_a @CELL@

* Source first, then drain, each in 10 ns
vprobe_gate    probe_gate    0  {gate}
vprobe_source  probe_source  0  pwl(0 {source_before} 10n {source_before} 20n {source_after})
vprobe_drain   probe_drain   0  pwl(0 {drain_before} 30n {drain_before} 40n {drain_after})
@PAIR_PROBE@

* Gate from one state to the other in 0.1 ps, so that M1 conducts for
* no time worth counting while it turns off
vturnoff_gate   turnoff_gate   0  pwl(0 {m1_from} 1p {m1_from} 1.1p {m1_to})
vturnoff_drain  turnoff_drain  0  {m1_drain}
@M1_PROBE@

.control
set numdgt=10
@STEPS@
quit
.endc
.end
