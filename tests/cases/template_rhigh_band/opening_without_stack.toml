about  = "band pSD opened from the top edge over no resistor stack"
fails  = "pSD"
detail = "around no resistor stack"

[[edit]]
layer = "14/0"
cut   = {x0 = 4.9, y0 = 6.9, x1 = 5.4, y1 = 7.56}
