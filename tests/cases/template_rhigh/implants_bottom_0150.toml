about  = "resistor implants 0.15 um above the bottom edge"
fails  = "bottom keep-out"
detail = "nSD 0.15 um above the bottom edge"

[[edit]]
layer  = "14/0"
select = {y0 = 0.93}
set    = {y0 = 0.15}

[[edit]]
layer  = "7/0"
select = {y0 = 0.93}
set    = {y0 = 0.15}

[[edit]]
layer  = "111/0"
select = {y0 = 0.93}
set    = {y0 = 0.15}
