Finite gain on slow peaks with an ideal-gain amplifier in place of the OTA
* ------------------------------------------------------------------
* gain.spice -- the slow peaks of slow.spice, OTA replaced
* ------------------------------------------------------------------
* Stand-in of this bench only: the OTA's devices and its pull-up are
* taken out of the netlist, and an ideal amplifier of gain A0,max, the
* budget's own, drives the gate with its output reference at vdd, the
* pull-up's rest. It has no offset, no common-mode error and no delay,
* so the held error at the peak is the finite-gain term of Eq. 9. One
* pole of 10 ns (1 kOhm, 10 pF, then a unity buffer) keeps the loop
* through M1 and the sense node, whose own time constant is picoseconds,
* from a zero-delay gain that the solver's steps would turn into ringing.

@HEADER@
.temp @TEMP@
@OPTIONS@
.include @NETLIST@

.param tau = @TAU@  start = @START@  base = @BASELINE@  amp = 1  edge = @EDGE@
* unit-height CR-RC2 shape, peak at x = 2*tau, held at its peak until
* the falling edge
.func shape(x) {(max(x,0)/tau)**2*exp(-max(x,0)/tau)/(4*exp(-2))}

vsupply  vdd   0  @VDD@
ibias    vdd   ibias  @IBIAS@
vrst     rst   0  pwl(0 @VDD@ 500n @VDD@ 501n 0)
bin      in    0  V = base + amp*shape(min(time - start, 2*tau))*(time < edge ? 1 : 0)
bamp     amp_in   0  V = max(0, min(@VDD@, @VDD@ - @GAIN@*(v(in) - v(xdut.sense))))
ramp     amp_in   amp_out  1k
camp     amp_out  0  10p
eamp     xdut.gate  0  amp_out  0  1

xdut vdd 0 in out rst ibias @CELL@

.control
set numdgt=10
@STEPS@
quit
.endc
.end
