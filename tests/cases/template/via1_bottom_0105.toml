about  = "Via1 0.105 um above the bottom edge, in a core cell"
detail = "Via1 0.105 um from the bottom edge"
fails  = "edge keep-out"
lef_replace = "CLASS CORE WELLTAP"
lef_by      = "CLASS CORE"
layer  = "19/0"
add    = {x0 = 1.445, y0 = 0.105, x1 = 1.635, y1 = 0.295}
