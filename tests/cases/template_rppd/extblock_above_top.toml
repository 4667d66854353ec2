about  = "the upper load's EXTBlock 0.005 um past the top edge"
fails  = "inside cell box"
detail = "EXTBlock at"

[[edit]]
layer  = "111/0"
select = {y1 = 7.56}
set    = {y1 = 7.565}
