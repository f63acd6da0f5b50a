[[spec]]
max = 5.0
