# ============================================================================
# crossings.py        supply and temperature crossings of every process corner
# ============================================================================

# The ipcalm architecture (section 7.1) has three corners, typical, slow and
# fast, each of which pairs its process with its own resistor corner. The
# crossings run every process, with that resistor corner, at each end of
# 1.08 to 1.32 V and of -40 to 125 C, beyond the three corners.
PROCESSES = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
CROSSINGS = {
    f"{process}_{vdd:.2f}V_{temp}C": [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib {res}",
                                      f".temp {temp}", f".param vdd={vdd}"]
    for process, res in PROCESSES.items() for vdd in (1.08, 1.32) for temp in (-40, 125)
}
