about  = "NWell bottom edge 5 nm low"
layer  = "31/0"
select = {y0 = 4.62}
set    = {y0 = 4.615}
fails  = "NWell"
