[vars]
top = "spectroscopy"
[vars]
