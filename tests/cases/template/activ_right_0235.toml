about  = "Activ 0.235 um from the right edge"
layer  = "1/0"
add    = {x0 = 3.305, y0 = 2.0, x1 = 3.605, y1 = 2.3}
fails  = "side keep-out"
detail = "Activ 0.235 um from the right edge"
