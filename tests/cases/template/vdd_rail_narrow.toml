about  = "VDD rail 5 nm narrower, its bottom edge at 7.065 um over the NWell tie"
layer  = "8/0"
select = {y0 = 7.06, y1 = 8.06}
set    = {y0 = 7.065}
fails  = "VDD rail"
