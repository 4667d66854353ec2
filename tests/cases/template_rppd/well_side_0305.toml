about  = "the NWell under the lower load's body stretched to 0.305 um from the left edge"
fails  = "side keep-out"
detail = "NWell below the band 0.305 um from the left edge (at least 0.31)"

[[edit]]
layer  = "31/0"
select = {y0 = 4.61}
set    = {x0 = 0.305}
