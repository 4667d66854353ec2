about          = "GDS with a second, empty top cell"
extra_top_cell = "ipcalm_tap_2"
fails          = "input error"
