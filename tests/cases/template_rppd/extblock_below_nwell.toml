about  = "the lower load's EXTBlock from y = 4.615 um, across the NWell's bottom edge"
fails  = "resistors"
detail = "EXTBlock of an rppd lies outside y = 4.62..7.56 um"

[[edit]]
layer  = "111/0"
select = {y0 = 4.62}
set    = {y0 = 4.615}
