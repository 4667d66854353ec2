about  = "resistor implants in the NWell band 0.31 um below the top edge"

[[edit]]
layer  = "14/0"
select = {y1 = 7.09}
set    = {y1 = 7.25}

[[edit]]
layer  = "7/0"
select = {y1 = 7.09}
set    = {y1 = 7.25}

[[edit]]
layer  = "111/0"
select = {y1 = 7.09}
set    = {y1 = 7.25}
