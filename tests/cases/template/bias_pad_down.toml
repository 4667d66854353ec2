about  = "a bias-net pad hanging 0.005 um below the bias rail, 0.215 um from the VSS rail"
layer  = "8/0"
add    = {x0 = 2.0, y0 = 0.715, x1 = 2.4, y1 = 0.8}
fails  = "bias space"
detail = "Metal1 0.215 um from the bias net"
