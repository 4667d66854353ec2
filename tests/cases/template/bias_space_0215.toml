about  = "the capacitor's lowest VSS bar widened down to 0.215 um above the bias rail, 5 nm short of M1.e"
layer  = "8/0"
select = {x0 = 0.87, y0 = 1.31, x1 = 3.17, y1 = 1.47}
set    = {y0 = 1.175}
fails  = "bias space"
detail = "Metal1 0.215 um from the bias net"
