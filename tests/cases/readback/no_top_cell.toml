about         = "GDS library without any cell"
drop_top_cell = true
fails         = "0 top cells"
