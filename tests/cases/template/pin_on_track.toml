about = "signal pin centred on track 5"

[[edit]]
layer = "8/0"
add   = {x0 = 1.2, y0 = 2.02, x1 = 1.6, y1 = 2.18}

[[edit]]
layer = "8/25"
add   = {text = "A", x = 1.4, y = 2.1}

[[edit]]
lef_replace = "  PIN VBN\n"
lef_by      = """
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 2.02 1.6 2.18 ;
    END
  END A
  PIN VBN
"""
