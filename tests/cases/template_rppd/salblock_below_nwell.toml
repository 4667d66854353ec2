about  = "the lower load's SalBlock and EXTBlock from y = 4.615 um"
fails  = "resistors"
detail = "SalBlock of an rppd lies outside y = 4.62..7.56 um"

[[edit]]
layer  = "28/0"
select = {y0 = 4.62}
set    = {y0 = 4.615}

[[edit]]
layer  = "111/0"
select = {y0 = 4.62}
set    = {y0 = 4.615}
