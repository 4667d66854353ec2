about = "VSS Metal2 on a track ending on the bottom edge over a via to the VSS rail, in a core cell"
lef_replace = "CLASS CORE WELLTAP"
lef_by      = "CLASS CORE"

# a core cell has no ties, no tie pSD and no pSD opening
[[edit]]
layer  = "1/0"
select = {x0 = 0.25, y0 = 0.185, x1 = 1.23, y1 = 0.485}
delete = true

[[edit]]
layer  = "1/0"
select = {x0 = 0.49, y0 = 6.77, x1 = 3.35, y1 = 7.07}
delete = true

[[edit]]
layer  = "14/0"
select = {x0 = 0.22, y0 = 0.155, x1 = 1.26, y1 = 0.515}
delete = true

[[edit]]
layer = "14/0"
add   = {x0 = 0.0, y0 = 6.59, x1 = 3.84, y1 = 7.56}

[[edit]]
layer = "10/0"
add   = {x0 = 1.1, y0 = 0.0, x1 = 1.3, y1 = 2.0}

[[edit]]
layer = "19/0"
add   = {x0 = 1.105, y0 = 0.11, x1 = 1.295, y1 = 0.30}
