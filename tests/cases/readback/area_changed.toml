about  = "bias rail 5 nm narrower"
layer  = "8/0"
select = {y0 = 0.72, y1 = 0.96}
set    = {y1 = 0.955}
fails  = 'Metal1 8/0: area \d+ nm2 in the GDS, \d+ nm2 in the summary'
