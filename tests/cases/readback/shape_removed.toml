about  = "bias rail removed"
layer  = "8/0"
select = {y0 = 0.72, y1 = 0.96}
delete = true
fails  = 'Metal1 8/0: \d+ shapes? in the GDS, \d+ in the summary'
