about = "Metal2 in a tap cell"
layer = "10/0"
add   = {x0 = 1.68, y0 = 2.0, x1 = 1.88, y1 = 3.0}
fails = "tap Metal2"
