about  = "VSS rail 5 nm narrower, its top edge at 0.495 um"
layer  = "8/0"
select = {y0 = -0.5, y1 = 0.5}
set    = {y1 = 0.495}
fails  = "VSS rail"
