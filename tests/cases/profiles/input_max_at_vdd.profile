# input_max at vdd
name            spectroscopy
slope_max       5.2e6
hold_cap        2.0e-12
accuracy        0.01
vdd             3.3
cgp             50e-15
input_min       0.5
input_max       3.3
baseline        0.3
peaking_time    1.0e-6
