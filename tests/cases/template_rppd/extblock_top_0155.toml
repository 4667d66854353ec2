about = "the upper load's EXTBlock 0.155 um below the top edge, half of EXTB.b"

[[edit]]
layer  = "111/0"
select = {y1 = 7.35}
set    = {y1 = 7.405}
