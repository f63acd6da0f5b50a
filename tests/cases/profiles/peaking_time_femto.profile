# peaking time far too short for the slope
name            spectroscopy
slope_max       3.75e6
hold_cap        2.0e-12
accuracy        0.01
vdd             3.3
cgp             50e-15
input_min       0.5
input_max       2.5
baseline        0.3
peaking_time    1e-15
