about  = "nSD drawn in the NWell band, over no resistor"
fails  = "resistors"
detail = "nSD differs from the resistor pSD"

[[edit]]
layer = "7/0"
add   = {x0 = 1.0, y0 = 5.0, x1 = 2.0, y1 = 5.5}
