about  = "NWell tie's opening up through the top edge"
fails  = "pSD"
detail = "leaves the band's pSD 0 um wide at the top edge"

[[edit]]
layer  = "14/0"
select = {x0 = 0.31, y0 = 7.25, x1 = 3.53, y1 = 7.56}
delete = true
