about  = "the upper load's SalBlock 0.205 um below the top edge"
fails  = "top keep-out"
detail = "SalBlock of an rppd 0.205 um below the top edge (at least 0.21)"

[[edit]]
layer  = "28/0"
select = {y1 = 7.35}
set    = {y1 = 7.355}
