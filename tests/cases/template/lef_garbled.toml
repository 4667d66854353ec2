about    = "LEF cut off inside its macro"
lef_text = "VERSION 5.8 ;\nMACRO ipcalm_tap_1\n  CLASS CORE WELLTAP ;\n  SIZE 3.84 BY\n"
fails    = "input error"
