about  = "pSD below the band beside no resistor stack"
fails  = "pSD"
detail = "outside the NWell box in a cell that is not a tap"

[[edit]]
layer = "14/0"
add   = {x0 = 2.0, y0 = 3.6, x1 = 2.5, y1 = 4.1}
