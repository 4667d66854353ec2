about  = "the lower leg's GatPoly from y = 4.815 um, 0.195 um above the NWell's bottom edge"
fails  = "resistors"
detail = "GatPoly of an rppd lies outside y = 4.82..7.36 um"

[[edit]]
layer  = "5/0"
select = {y0 = 4.82}
set    = {y0 = 4.815}
