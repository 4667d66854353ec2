about = "Metal2 shape added where the summary has none"
layer = "10/0"
add   = {x0 = 1.68, y0 = 2.0, x1 = 1.88, y1 = 3.0}
fails = "Metal2 10/0: 1 shape in the GDS, 0 in the summary"
