about       = "LEF whose macro has another name"
lef_replace = "ipcalm_tap_1"
lef_by      = "ipcalm_tap_2"
fails       = "input error"
