about  = "band pSD beside the NWell tie's opening 0.305 um wide at the left edge"
fails  = "pSD"
detail = "leaves the band's pSD 0.305 um wide at a side edge"

[[edit]]
layer  = "14/0"
select = {x0 = 0, x1 = 0.31}
set    = {x1 = 0.305}
