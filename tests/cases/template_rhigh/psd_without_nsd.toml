about  = "resistor pSD with its nSD deleted"
fails  = "pSD"
detail = "outside the NWell box in a cell that is not a tap"

[[edit]]
layer  = "7/0"
select = {y1 = 4.15}
delete = true
