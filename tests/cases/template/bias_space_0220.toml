about = "the capacitor's lowest VSS bar widened down to exactly M1.e above the bias rail"
layer  = "8/0"
select = {x0 = 0.87, y0 = 1.31, x1 = 3.17, y1 = 1.47}
set    = {y0 = 1.18}
