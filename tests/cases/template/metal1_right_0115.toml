about  = "Metal1 shape 0.115 um from the right edge"
layer  = "8/0"
add    = {x0 = 3.565, y0 = 5.0, x1 = 3.725, y1 = 5.16}
fails  = "side keep-out"
detail = "Metal1 off the rails 0.115 um from the right edge"
