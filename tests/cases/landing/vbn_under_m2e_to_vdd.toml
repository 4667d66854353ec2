about     = "VBN strap moved 5 nm towards VDD, 0.235 um from the 1.20 um VDD strap, one grid step under M2.e (0.24 um)"
arguments = ["--vbn-shift", "-0.005"]
fails     = ["M2.e (default deck)"]
missed    = """The kit's M2.e separates Metal2 from its own wide part without the \
transparent option, so the near strap's own edge shields the gap and no spacing \
between two lines wider than 0.39 um is reported (IHP-Open-PDK issue 1222). \
The maximal deck has no M2.e."""
