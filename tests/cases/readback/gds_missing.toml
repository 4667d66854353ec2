about       = "no GDS"
gds_missing = true
fails       = "no such file"
