about  = "the lower leg's GatPoly from y = 4.415 um, 0.205 um below the NWell band"
fails  = "resistors"
detail = "GatPoly of an rppd lies outside y = 4.42..7.15 um"

[[edit]]
layer  = "5/0"
select = {y0 = 4.61}
set    = {y0 = 4.415}
