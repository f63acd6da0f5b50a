[[spec]]
name "x"
max = 0.033
