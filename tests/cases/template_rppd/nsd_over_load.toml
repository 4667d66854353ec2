about  = "nSD over the lower load, which then is no rppd"
fails  = "resistors"
detail = "differs from the resistor pSD"

[[edit]]
layer = "7/0"
add   = {x0 = 0.21, y0 = 4.62, x1 = 5.07, y1 = 6.2}
