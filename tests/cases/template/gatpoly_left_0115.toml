about  = "GatPoly 0.115 um from the left edge"
layer  = "5/0"
add    = {x0 = 0.115, y0 = 5.0, x1 = 0.245, y1 = 5.5}
fails  = "side keep-out"
detail = "GatPoly 0.115 um from the left edge"
