about  = "Metal1 shape 0.115 um from the left edge"
layer  = "8/0"
add    = {x0 = 0.115, y0 = 5.0, x1 = 0.275, y1 = 5.16}
fails  = "side keep-out"
detail = "Metal1 off the rails 0.115 um from the left edge"
