about  = "resistor implants in the NWell band 0.62 um from the left edge"

[[edit]]
layer  = "14/0"
select = {x0 = 0.78}
set    = {x0 = 0.62}

[[edit]]
layer  = "7/0"
select = {x0 = 0.78}
set    = {x0 = 0.62}

[[edit]]
layer  = "111/0"
select = {x0 = 0.78}
set    = {x0 = 0.62}

# the band pSD keeps 0.31 um from them
[[edit]]
layer  = "14/0"
select = {x0 = 0, x1 = 0.47}
set    = {x1 = 0.31}
