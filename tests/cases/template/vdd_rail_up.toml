about  = "VDD rail 5 nm above its centre, width kept"
layer  = "8/0"
select = {y0 = 7.06, y1 = 8.06}
move   = {dy = 0.005}
fails  = "VDD rail"
