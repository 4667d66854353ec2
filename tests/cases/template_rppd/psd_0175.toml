about  = "the band's pSD cut back to 0.175 um past the bends"
fails  = "resistors"
detail = "pSD holds the GatPoly of an rppd by less than 0.18 um"

[[edit]]
layer = "14/0"
cut   = {x0 = 5.045, y0 = 4.62, x1 = 5.28, y1 = 7.56}
