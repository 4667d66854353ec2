about  = "NFET gate exactly 0.30 um above the bottom edge"

[[edit]]
layer = "5/0"
add   = {x0 = 2.2, y0 = 0.30, x1 = 2.33, y1 = 0.6}
