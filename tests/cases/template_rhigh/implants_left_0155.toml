about  = "resistor implants 0.155 um from the left edge"

[[edit]]
layer  = "14/0"
select = {x0 = 1.29}
set    = {x0 = 0.155}

[[edit]]
layer  = "7/0"
select = {x0 = 1.29}
set    = {x0 = 0.155}

[[edit]]
layer  = "111/0"
select = {x0 = 1.29}
set    = {x0 = 0.155}
