about     = "VBN strap moved 35 nm towards VDD, 0.205 um from the VDD strap, one grid step under M2.b (0.21 um); the gap is under M2.e as well, which the kit's deck does not report (see the M2.e cases)"
arguments = ["--vbn-shift", "-0.035"]
fails     = ["M2.b (default deck)"]
