# range fault on an earlier line than a bad number
name            spectroscopy
slope_max       5.2e6
input_max       3.3
accuracy        0.01
vdd             3.3
cgp             50e-15
input_min       0.5
hold_cap        2p
baseline        0.3
peaking_time    1.0e-6
