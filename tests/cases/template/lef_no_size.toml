about       = "LEF macro without SIZE"
lef_replace = "SIZE 3.84 BY 7.56 ;"
lef_by      = ""
fails       = "input error"
