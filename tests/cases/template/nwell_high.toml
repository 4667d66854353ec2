about  = "NWell bottom edge 5 nm high"
layer  = "31/0"
select = {y0 = 4.62}
set    = {y0 = 4.625}
fails  = "NWell"
