# other spellings of plain numbers

	peaking_time	1.0E-06
baseline 3e-1   # V, trailing comment
input_max 2.50
  input_min +.5
# comment between keys
cgp 50.E-15
vdd 3.30 #
accuracy 1E-2
hold_cap .000000000002
slope_max 03750000
name spectroscopy

