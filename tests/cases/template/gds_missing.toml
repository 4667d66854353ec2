about       = "no GDS"
gds_missing = true
fails       = "input error"
