about  = "the lower load's body without its NWell below the band"
fails  = "resistors"
detail = "PolyRes of an rppd lies off the NWell"

[[edit]]
layer  = "31/0"
select = {y0 = 4.61}
delete = true
