[[spec]]
name = "peak_error"
at   = {temp = [-40, 27, 85}
