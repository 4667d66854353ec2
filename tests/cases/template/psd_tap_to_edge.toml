about  = "NWell tie's opening out to the left edge"
fails  = "pSD"
detail = "reaches a side edge"

[[edit]]
layer  = "14/0"
select = {x0 = 0, x1 = 0.31}
delete = true
