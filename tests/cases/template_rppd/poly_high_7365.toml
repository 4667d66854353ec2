about  = "the upper leg's GatPoly up to y = 7.365 um, 0.195 um below the top edge"
fails  = "resistors"
detail = "GatPoly of an rppd lies outside y = 4.82..7.36 um"

[[edit]]
layer  = "5/0"
select = {y1 = 7.36}
set    = {y1 = 7.365}
