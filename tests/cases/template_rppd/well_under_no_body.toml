about  = "NWell below the band under the lower load's SalBlock but not its body"
fails  = "NWell"
detail = "below it only under an rppd's body"

[[edit]]
layer = "31/0"
add   = {x0 = 2.0, y0 = 4.5, x1 = 2.5, y1 = 4.62}
