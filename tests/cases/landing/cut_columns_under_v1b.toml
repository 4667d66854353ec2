about     = "Via1 columns of every landing 0.215 um apart, one grid step under V1.b (0.22 um)"
arguments = ["--column-space", "0.215"]
fails     = ["V1.b (default deck)"]
