Finite speed on a triangular peak at V'imax
* ------------------------------------------------------------------
* speed.spice -- triangular peak at V'imax to input_max, 1 ps fall
* ------------------------------------------------------------------
* The channel as sized, with one stand-in of this bench only: a 0 V
* source shorts Rh, whose term the budget gives apart. The held error
* holds the finite-speed term with the static error, the turn-off charge
* and the edge coupling at input_max, which the other benches give.

@HEADER@
.temp @TEMP@
@OPTIONS@
.include @NETLIST@

vsupply  vdd   0  @VDD@
ibias    vdd   ibias  @IBIAS@
vrst     rst   0  pwl(0 @VDD@ 500n @VDD@ 501n 0)
vin      in    0  pwl(0 @BASELINE@ @START@ @BASELINE@ @TOP@ @PEAK@ @FALL@ @BASELINE@)
vshort   xdut.sense  xdut.hold  0

xdut vdd 0 in out rst ibias @CELL@

.control
set numdgt=10
tran @STEP@ @STOP@
let difference = v(xdut.hold) - @PEAK@
let following = v(xdut.hold) - v(in)
meas tran held_error find difference at=@HELD@
meas tran lag find following at=@LAG@
echo golden error = $&held_error
echo golden lag = $&lag
quit
.endc
.end
