about  = "P+ Activ 0.105 um above the bottom edge"
fails  = "bottom keep-out"
detail = "keep-out: Activ 0.105 um above the bottom edge"

[[edit]]
layer = "1/0"
add   = {x0 = 1.5, y0 = 0.105, x1 = 1.8, y1 = 0.4}

[[edit]]
layer = "14/0"
add   = {x0 = 1.47, y0 = 0.0, x1 = 1.83, y1 = 0.43}
