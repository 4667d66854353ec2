about = "Metal1 shape exactly 0.12 um from the left edge"
layer = "8/0"
add   = {x0 = 0.12, y0 = 5.0, x1 = 0.28, y1 = 5.16}
