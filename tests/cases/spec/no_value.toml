[[spec]]
name = "peak_error"
max =
