about  = "resistor nSD 0.05 um short of its pSD"
fails  = "resistors"
detail = "nSD differs from the resistor pSD"

[[edit]]
layer  = "7/0"
select = {y1 = 4.15}
set    = {y1 = 4.10}
