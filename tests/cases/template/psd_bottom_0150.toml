about  = "substrate-tie pSD 0.15 um above the bottom edge"
detail = "pSD 0.15 um above the bottom edge"
fails  = "bottom keep-out"

[[edit]]
layer = "14/0"
add   = {x0 = 0.22, y0 = 0.15, x1 = 1.26, y1 = 0.515}
