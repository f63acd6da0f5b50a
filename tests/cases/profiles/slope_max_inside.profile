# smallest slope
name            spectroscopy
slope_max       1e-6
hold_cap        2.0e-12
accuracy        0.01
vdd             3.3
cgp             50e-15
input_min       5e-13
input_max       5e-13
baseline        0
peaking_time    1.0e-6
