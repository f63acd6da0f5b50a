[[spec]]
name = "droop"
max  = 5.0

[[spec]]
name = "overshoot"
max  = 0.010
unit = "V"
max  = 0.020
