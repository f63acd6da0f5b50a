* a0max.spice -- OTA gain to the gate node with Mg removed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3
.option reltol=1e-4
.include ../../build/sizing/without_mg.spice
Vdd vdd 0 {vdd}
Vin in 0 1.5
Vs xdut.sense 0 1.5
Vrst rst 0 3.3
Ibias vdd ibias 10u
xdut vdd 0 in out rst ibias spectroscopy
.control
set num_threads=1
dc vin 1.44 1.56 0.00001
let gain = -deriv(v(xdut.gate))
* the sweep's steps at the rails can jump, so only the swing between them counts
let inside = (v(xdut.gate) gt 0.5) and (v(xdut.gate) lt 3.0)
let gain = gain * inside
meas dc a0max max gain
.endc
.end
