about  = "signal pin centred 5 nm above track 5"
fails  = "signal pin A"
detail = "off tracks 3 to 16"

[[edit]]
layer = "8/0"
add   = {x0 = 1.2, y0 = 2.025, x1 = 1.6, y1 = 2.185}

[[edit]]
layer = "8/25"
add   = {text = "A", x = 1.4, y = 2.105}

[[edit]]
lef_replace = "  PIN VBN\n"
lef_by      = """
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 2.025 1.6 2.185 ;
    END
  END A
  PIN VBN
"""
