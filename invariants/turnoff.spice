Turn-off charge of M1 at two held levels
* ------------------------------------------------------------------
* turnoff.spice -- M1's gate stepped to vdd in 0.1 ps
* ------------------------------------------------------------------
* Stand-ins of this bench only: an ideal source drives the gate in place
* of the OTA, a 0 V source shorts Rh so that its drop does not move
* charge after the turn-off, and the hold-side input device is taken
* out. That device's source lags the ramp and would relax after the
* turn-off, reaching the hold node through its Cgs within the 1 ns read.
* The gate sits at the Eq. 1 gate, so that M1 charges Ch at about
* V'imax, and steps to vdd in 0.1 ps when the hold node crosses a level;
* a slower step adds the charge that M1 conducts while it turns off. The
* step of the hold node is the charge that M1's turn-off moves into Ch.
* meas keeps the seven digits that it prints, so the step is measured on
* the hold node less its level.

@HEADER@
.temp @TEMP@
@OPTIONS@
.include @NETLIST@

.param tstep = 1

vsupply  vdd   0  @VDD@
ibias    vdd   ibias  @IBIAS@
vin      in    0  @BASELINE@
vrst     rst   0  pwl(0 @VDD@ 150n @VDD@ 151n 0)
vshort   xdut.sense  xdut.hold  0
vgate    xdut.gate   0  pwl(0 @VDD@ 200n @VDD@ 201n @GATE@ {tstep} @GATE@ {tstep + 0.1p} @VDD@)

xdut vdd 0 in out rst ibias @CELL@

.control
set numdgt=10
* Gate held on: the times at which the hold node crosses each level
alterparam tstep = 1
reset
tran @STEP@ @SEARCH@
meas tran time_low when v(xdut.hold)=@LOW@ cross=1
meas tran time_high when v(xdut.hold)=@HIGH@ cross=1
let settled_low = time_low + @SETTLE@
let settled_high = time_high + @SETTLE@
let stop_low = settled_low + 10e-9
let stop_high = settled_high + 10e-9
set time_low = "$&time_low"
set time_high = "$&time_high"
set settled_low = "$&settled_low"
set settled_high = "$&settled_high"
set stop_low = "$&stop_low"
set stop_high = "$&stop_high"
destroy all

alterparam tstep = $time_low
reset
tran @STEP@ $stop_low
meas tran level_low find v(xdut.hold) at=$time_low
let moved = v(xdut.hold) - level_low
meas tran before_low find moved at=$time_low
meas tran after_low find moved at=$settled_low
let step_low = after_low - before_low
echo golden level_low = $&level_low
echo golden step_low = $&step_low
destroy all

alterparam tstep = $time_high
reset
tran @STEP@ $stop_high
meas tran level_high find v(xdut.hold) at=$time_high
let moved = v(xdut.hold) - level_high
meas tran before_high find moved at=$time_high
meas tran after_high find moved at=$settled_high
let step_high = after_high - before_high
echo golden level_high = $&level_high
echo golden step_high = $&step_high
quit
.endc
.end
