about = "GatPoly 5 nm below the bottom edge"
layer = "5/0"
add   = {x0 = 2.0, y0 = -0.005, x1 = 2.13, y1 = 0.1}
fails = "inside cell box"
