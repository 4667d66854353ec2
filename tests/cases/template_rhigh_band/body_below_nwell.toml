about  = "resistor bodies starting at y = 4.615 um, across the NWell's bottom edge"
fails  = "resistors"
detail = "PolyRes of a resistor in the NWell band lies below it"

[[edit]]
layer  = "128/0"
select = {y0 = 4.62}
set    = {y0 = 4.615}

[[edit]]
layer  = "28/0"
select = {y0 = 4.62}
set    = {y0 = 4.615}
