about  = "band pSD beside the NWell tie's opening 0.305 um wide at the right edge"
fails  = "pSD"
detail = "leaves the band's pSD 0.305 um wide at a side edge"

[[edit]]
layer  = "14/0"
select = {x0 = 3.53, x1 = 3.84}
set    = {x0 = 3.535}
