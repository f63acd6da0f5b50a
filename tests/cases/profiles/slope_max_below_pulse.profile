# slope just below the largest slope of the pulse
name            spectroscopy
slope_max       3.7487e6
hold_cap        2.0e-12
accuracy        0.01
vdd             3.3
cgp             50e-15
input_min       0.5
input_max       2.5
baseline        0.3
peaking_time    1.0e-6
