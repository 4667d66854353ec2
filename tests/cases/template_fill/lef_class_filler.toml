about       = "LEF class that no row cell takes"
lef_replace = "CLASS CORE SPACER"
lef_by      = "CLASS CORE FILLER"
fails       = "LEF class"
