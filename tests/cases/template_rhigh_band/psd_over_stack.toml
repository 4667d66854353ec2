about  = "band pSD closing the opening above the resistor stack"
fails  = "pSD"
detail = "must run up through the top edge"

[[edit]]
layer = "14/0"
add   = {x0 = 0.78, y0 = 7.40, x1 = 3.33, y1 = 7.56}
