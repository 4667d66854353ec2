about       = "LEF SIZE of 45 sites, one more than fits between tap columns"
lef_replace = "SIZE 3.84 BY 7.56"
lef_by      = "SIZE 21.6 BY 7.56"
fails       = "LEF size"
detail      = "1 to 44 whole"
