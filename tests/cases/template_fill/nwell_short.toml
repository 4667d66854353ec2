about  = "NWell 5 nm short of the right edge"
layer  = "31/0"
select = {x1 = 1.92}
set    = {x1 = 1.915}
fails  = "NWell"
