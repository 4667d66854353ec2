about  = "band pSD 0.305 um from the resistor implants"
fails  = "pSD"
detail = "pSD 0.305 um from the resistor implants"

[[edit]]
layer  = "14/0"
select = {x0 = 3.64}
set    = {x0 = 3.635}
