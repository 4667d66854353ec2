about  = "Metal1 from the VSS rail up to the bias rail, edges touching"
layer  = "8/0"
add    = {x0 = 1.84, y0 = 0.5, x1 = 2.0, y1 = 0.72}
fails  = "bias isolation"
detail = "touches VSS"
