about  = "substrate-tie pSD exactly 0.155 um above the bottom edge"

[[edit]]
layer = "14/0"
add   = {x0 = 0.22, y0 = 0.155, x1 = 1.26, y1 = 0.515}
