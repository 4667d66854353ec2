about  = "resistor implants 0.15 um from the left edge"
fails  = "side keep-out"
detail = "nSD 0.15 um from the left edge"

[[edit]]
layer  = "14/0"
select = {x0 = 1.29}
set    = {x0 = 0.15}

[[edit]]
layer  = "7/0"
select = {x0 = 1.29}
set    = {x0 = 0.15}

[[edit]]
layer  = "111/0"
select = {x0 = 1.29}
set    = {x0 = 0.15}
