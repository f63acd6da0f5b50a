[[spec]]
name = "overshoot"
max  = 0.010

[[spec]]
name = "droop"
max  = 4.0
