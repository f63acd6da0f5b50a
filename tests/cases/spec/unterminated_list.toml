[[spec]]
name = "peak_error"
temp = [-40, 27,
85]
