about  = "VSS rail 5 nm below its centre, width kept"
layer  = "8/0"
select = {y0 = -0.5, y1 = 0.5}
move   = {dy = -0.005}
fails  = "VSS rail"
