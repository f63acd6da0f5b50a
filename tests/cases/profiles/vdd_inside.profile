# smallest supply that keeps every input below it
name            spectroscopy
slope_max       3.75e6
hold_cap        2.0e-12
accuracy        0.01
vdd             1e-6
cgp             50e-15
input_min       5e-7
input_max       5e-7
baseline        0
peaking_time    1.0e-6
