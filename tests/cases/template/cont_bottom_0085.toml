about  = "Cont 0.085 um above the bottom edge"
detail = "Cont 0.085 um from the bottom edge"
fails  = "edge keep-out"
layer  = "6/0"
add    = {x0 = 1.4, y0 = 0.085, x1 = 1.56, y1 = 0.245}
