about  = "the upper load's EXTBlock 0.15 um below the top edge"
fails  = "top keep-out"
detail = "EXTBlock of an rppd 0.15 um below the top edge (at least 0.155)"

[[edit]]
layer  = "111/0"
select = {y1 = 7.35}
set    = {y1 = 7.41}
