about  = "pSD opening over no NWell tie"
layer  = "14/0"
cut    = {x0 = 1.5, y0 = 5.0, x1 = 2.0, y1 = 5.5}
fails  = "pSD"
detail = "over no NWell tie"
