about       = "fill written as a plain core cell, which the check also accepts"
lef_replace = "CLASS CORE SPACER"
lef_by      = "CLASS CORE"
