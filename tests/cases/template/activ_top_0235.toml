about  = "Activ 0.235 um below the top edge"
layer  = "1/0"
add    = {x0 = 1.5, y0 = 7.0, x1 = 1.8, y1 = 7.325}
fails  = "top keep-out"
detail = "Activ 0.235 um below the top edge"
