about  = "resistor implants ending at y = 4.31 um, below the NWell band at 4.62 um"

[[edit]]
layer  = "14/0"
select = {y1 = 4.15}
set    = {y1 = 4.31}

[[edit]]
layer  = "7/0"
select = {y1 = 4.15}
set    = {y1 = 4.31}

[[edit]]
layer  = "111/0"
select = {y1 = 4.15}
set    = {y1 = 4.31}
