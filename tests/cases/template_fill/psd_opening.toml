about  = "pSD opened in the NWell band of a fill cell, which holds no tie"
layer  = "14/0"
cut    = {x0 = 0.8, y0 = 6.84, x1 = 1.2, y1 = 7.56}
fails  = "pSD"
detail = "around no resistor stack in a cell that is not a tap"
