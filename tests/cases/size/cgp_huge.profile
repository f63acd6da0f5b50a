# Cgp of 5 nF, a slip of the unit, so that C.7 asks for a lambda whose sink the OTA cannot give

name            spectroscopy

# Hold
slope_max       3.75e6          # V/s
hold_cap        2.0e-12         # F
accuracy        0.01

# Supply and OTA load
vdd             3.3             # V
cgp             5e-9            # F

# Input
input_min       0.5             # V
input_max       2.5             # V
baseline        0.3             # V
peaking_time    1.0e-6          # s
