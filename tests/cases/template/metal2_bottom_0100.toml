about  = "Metal2 0.10 um above the bottom edge, in a core cell"
detail = "Metal2 0.1 um from the bottom edge"
fails  = "edge keep-out"
lef_replace = "CLASS CORE WELLTAP"
lef_by      = "CLASS CORE"
layer  = "10/0"
add    = {x0 = 1.34, y0 = 0.10, x1 = 1.54, y1 = 2.0}
