about  = "N+ Activ 0.175 um above the bottom edge"
layer  = "1/0"
add    = {x0 = 2.0, y0 = 0.175, x1 = 2.3, y1 = 0.5}
fails  = "bottom keep-out"
detail = "N+ Activ 0.175 um above the bottom edge"
