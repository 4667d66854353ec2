about  = "P+ Activ 0.305 um below the top edge"
detail = "P+ Activ 0.305 um below the top edge"
fails  = "device keep-out"

[[edit]]
layer = "1/0"
select = {x0 = 0.49, y0 = 6.77, x1 = 3.35, y1 = 7.07}
set   = {x1 = 1.2}

[[edit]]
layer = "1/0"
add   = {x0 = 2.0, y0 = 6.9, x1 = 2.4, y1 = 7.255}

[[edit]]
layer = "14/0"
add   = {x0 = 1.82, y0 = 6.72, x1 = 3.84, y1 = 7.56}
