about  = "GatPoly 0.085 um below the top edge"
detail = "GatPoly 0.085 um from the top edge"
fails  = "edge keep-out"
layer  = "5/0"
add    = {x0 = 2.0, y0 = 7.3, x1 = 2.3, y1 = 7.475}
