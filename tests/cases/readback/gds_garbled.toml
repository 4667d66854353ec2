about    = "GDS replaced by a text file"
gds_text = "ipcalm_tap_1 is not drawn yet\n"
fails    = "not a GDSII stream"
