about  = "the upper leg's GatPoly up to y = 7.155 um"
fails  = "resistors"
detail = "GatPoly of an rppd lies outside y = 4.42..7.15 um"

[[edit]]
layer  = "5/0"
select = {y1 = 7.15}
set    = {y1 = 7.155}
