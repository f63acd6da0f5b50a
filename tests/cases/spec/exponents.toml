[[spec]]
name   = "supply_current"
max    = 300e-6
min    = -1.5E+3
at     = {temp = [-40, 27, 85], vdd = [3.0e0, 3.6]}
