[[spec]]
name = "peak_error"
about = "hold\n"
