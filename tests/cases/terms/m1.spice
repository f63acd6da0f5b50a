M1 alone at the budget deck's points
* ------------------------------------------------------------------
* m1.spice -- M1 alone, turn-off charge and slow-peak gate
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@

vsupply  vdd    0  @VDD@
vgate    gate   0  @VGATE@
vdrain   drain  0  @LEVEL@
@M1@

.control
set numdgt=10

* Overlap and drain charge at the Eq. 1 gate and at vdd
op
let value = @CGDO@
echo golden cgdo_on = $&value
let value = @QD@
echo golden qd_on = $&value
alter vgate dc = @VDD@
op
let value = @CGDO@
echo golden cgdo_off = $&value
let value = @QD@
echo golden qd_off = $&value
destroy all

* Gate for each slow-peak current, drain at the sense node
alter vdrain dc = @SENSE@
dc vgate @SWEEP_FROM@ @SWEEP_TO@ 0.1m
meas dc ideal_gate when i(vdrain)=@IDEAL_CURRENT@
meas dc gate when i(vdrain)=@CURRENT@
echo golden ideal_gate = $&ideal_gate
echo golden gate = $&gate
set gate = "$&gate"
destroy all

* gm/Id where the channel's own current flows
alter vgate dc = $gate
op
let value = @GM@/@ID@
echo golden ratio = $&value
let value = @ID@
echo golden current = $&value
quit
.endc
.end
