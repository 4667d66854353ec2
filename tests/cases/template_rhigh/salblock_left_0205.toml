about  = "resistor SalBlock 0.205 um from the left edge"
fails  = "side keep-out"
detail = "SalBlock 0.205 um from the left edge"

[[edit]]
layer = "28/0"
add   = {x0 = 0.205, y0 = 1.54, x1 = 1.27, y1 = 3.54}
