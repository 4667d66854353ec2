about  = "NFET gate 0.295 um above the bottom edge"
detail = "NFET gate 0.295 um above the bottom edge"
fails  = "device keep-out"

[[edit]]
layer = "5/0"
add   = {x0 = 2.2, y0 = 0.295, x1 = 2.33, y1 = 0.6}
