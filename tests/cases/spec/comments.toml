# sample rows
kind = "analog"  # top-level key

[[spec]]   # first row
name  = "droop"   # name
max   = 5.0#glued
at    = {temp = [27, 85]}  # two temperatures
about = "largest # of | marks"  # hash inside a string
