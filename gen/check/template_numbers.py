# ============================================================================
# template_numbers.py  cell template numbers and layers for the checks
# ============================================================================

# Lengths are in nanometres, as in the generator's rules table
# (gen/src/rules.hpp), which a test holds these numbers to.

# ----------------------------------------------------------------------------
# Cell template
# ----------------------------------------------------------------------------

grid               = 5
site_width         = 480
cell_height        = 7560
m1_pitch           = 420
m1_tracks          = 18
first_signal_track = 3
last_signal_track  = 16
m2_pitch           = 480
m2_offset          = 240

rail_width         = 1000
bias_width         = 240
bias_centre        = 840
bias_space         = 220

nwell_bottom       = 4620

keepout_activ      = 240
keepout_inner      = 120

tap_pitch_sites    = 52
tap_sites          = 8
max_sites          = 44

# pin access minimum, for every signal pin
access_points      = 3
access_tracks      = 2

# bottom and top keep-outs, for mirrored rows
keepout_bottom_activ  = 110
keepout_bottom_psd    = 155
keepout_bottom_nactiv = 180
keepout_top_activ     = 240
keepout_top_pactiv    = 310
keepout_bottom_ngate  = 300

# half-spacing keep-outs from the bottom and top edges
keepout_edge_poly     = 90
keepout_edge_cont     = 90
keepout_edge_via1     = 110
keepout_edge_metal2   = 105

# resistor implants (pSD, nSD, EXTBlock) and SalBlock
keepout_implant       = 155
keepout_salblock      = 210
keepout_implant_nwell = 310
keepout_implant_top   = 310
keepout_implant_band  = 620

# openings of the NWell band's pSD, over a tie or around a stack
keepout_opening       = 310

# an rppd's GatPoly in the NWell band, its SalBlock Sal.c past it inside the band
rppd_bottom           = 4820
rppd_top              = 7360
keepout_rppd_psd      = 180

# LEF names, which the rules table does not hold
site_name          = "ipcalm_site"
core_classes       = ("CORE", "CORE WELLTAP", "CORE SPACER")
tap_class          = "CORE WELLTAP"
check_only         = ("site_name", "core_classes", "tap_class")

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------

layers = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal1Pin":  (8, 2),
    "Metal1Text": (8, 25),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "SalBlock":   (28, 0),
    "NWell":      (31, 0),
    "EXTBlock":   (111, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}


def layer_name(number, datatype):
    """Kit name and number of a layer, such as 'Metal1 8/0'."""
    for name, key in layers.items():
        if key == (number, datatype):
            return f"{name} {number}/{datatype}"
    return f"layer {number}/{datatype}"
