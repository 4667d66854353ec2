about       = "LEF SIZE 5 nm short"
lef_replace = "SIZE 3.84 BY 7.56"
lef_by      = "SIZE 3.835 BY 7.56"
fails       = "LEF size"
