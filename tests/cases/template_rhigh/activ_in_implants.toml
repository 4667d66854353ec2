about  = "Activ drawn inside the resistor implants"
fails  = "resistors"
detail = "Activ inside the resistor implants"

[[edit]]
layer = "1/0"
add   = {x0 = 1.30, y0 = 2.0, x1 = 1.45, y1 = 2.3}
