about  = "VSS rail 5 nm narrower, its top edge hidden by tie metal inside the cell"
layer  = "8/0"
select = {y0 = -0.22, y1 = 0.22}
set    = {y1 = 0.215}
fails  = "VSS rail"
