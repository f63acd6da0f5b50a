Static errors and edge coupling on slow peaks
* ------------------------------------------------------------------
* slow.spice -- slow CR-RC2 peaks at input_min, the middle and input_max
* ------------------------------------------------------------------
* The channel as sized, with no stand-in. The pulses peak @SLOWNESS@ times
* later than the profile's, so that at the peak the slope and curvature
* leave the static error alone: the held value against the input at the
* peak time. The input stays at its peak and then falls to the baseline
* in one step, after the OTA has turned M1 off, and the hold node's step
* is the coupling of that edge. An input left to decay after the peak
* would turn part of the tail current over to the hold side before the
* edge, by an amount that grows with the level.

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

xdut vdd 0 in out rst ibias @CELL@

.control
set numdgt=10
@STEPS@
quit
.endc
.end
