about  = "Activ 0.235 um from the left edge"
layer  = "1/0"
add    = {x0 = 0.235, y0 = 2.0, x1 = 0.535, y1 = 2.3}
fails  = "side keep-out"
detail = "Activ 0.235 um from the left edge"
