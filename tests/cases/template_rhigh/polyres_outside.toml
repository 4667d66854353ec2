about  = "PolyRes drawn beside the resistor implants"
fails  = "resistors"
detail = "PolyRes outside the resistor implants"

[[edit]]
layer = "128/0"
add   = {x0 = 4.0, y0 = 2.0, x1 = 4.5, y1 = 3.0}
