[[spec]]
name = "droop"
max  = 5.0
