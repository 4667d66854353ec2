about       = "LEF without the VBN pin"
lef_replace = "VBN"
lef_by      = "VBIAS"
fails       = "input error"
