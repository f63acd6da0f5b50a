* a0max.spice -- OTA gain to the gate node with Mg removed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3
.include ../../build/sizing/without_mg.spice
Vdd vdd 0 {vdd}
Vin in 0 1.5
Vs xdut.sense 0 1.5
Vrst rst 0 3.3
Ibias vdd ibias 10u
xdut vdd 0 in out rst ibias spectroscopy
.control
set num_threads=1
dc vin 1.49 1.51 0.00001
let gain = -deriv(v(xdut.gate))
meas dc a0max max gain
.endc
.end
