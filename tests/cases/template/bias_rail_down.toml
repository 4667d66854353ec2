about  = "bias rail 5 nm below its centre"
layer  = "8/0"
select = {y0 = 0.72, y1 = 0.96}
move   = {dy = -0.005}
fails  = "bias rail"
