about  = "capacitor Activ 0.235 um from the right edge"
layer  = "1/0"
select = {x1 = 1.62, y1 = 4.31}
set    = {x1 = 1.685}
fails  = "side keep-out"
