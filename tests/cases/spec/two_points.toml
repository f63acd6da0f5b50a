[[spec]]
name = "peak_error"
max = 0.0.3
