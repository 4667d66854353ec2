# ============================================================================
# ipcalm_rbias_1.sym  replica bias, VBN for a swing of VDD/3
# ============================================================================

cell  = "ipcalm_rbias_1"
class = "core"
sites = 44
ports = ["VBN", "VDD", "VSS"]

# The replica stands at the cell's left end, so that no net crosses it. Each
# MOS row puts its gate contacts on a Metal1 track (2.10, 3.78 and 5.04 um).
# The resistors stand in the NWell band over the amplifier and the
# capacitor, whose gates stay 0.30 um below the resistors' implants (pSD.j).

[[row]]
name = "n"
kind = "n"
y    = 1.38

[[row]]
name = "na"
kind = "n"
y    = 1.25

[[row]]
name = "nb"
kind = "n"
y    = 2.63

[[row]]
name = "cap"
kind = "n"
y    = 1.10

[[row]]
name = "p"
kind = "p"
y    = 5.44

[[row]]
name = "r"
kind = "r"
y    = 4.19

# replica at half current, loads and tails in series
[[device]]
name    = "tail_upper_a"
type    = "nmos"
row     = "n"
column  = 0
w       = 2.0
l       = 0.5
drain   = "REP_TAIL"
gate    = "VBN"
source  = "REP_MID"

[[device]]
name    = "tail_lower"
type    = "nmos"
row     = "n"
column  = 2
w       = 2.0
l       = 0.5
fingers = 2
drain   = "REP_MID"
gate    = "VBN"
source  = "VSS"

[[device]]
name    = "tail_upper_b"
type    = "nmos"
row     = "n"
column  = 6
w       = 2.0
l       = 0.5
drain   = "REP_TAIL"
gate    = "VBN"
source  = "REP_MID"

[[device]]
name    = "switch"
type    = "nmos"
row     = "n"
column  = 8
w       = 2.0
l       = 0.13
drain   = "REP"
gate    = "VDD"
source  = "REP_TAIL"

[[device]]
name    = "load_upper"
type    = "pmos"
row     = "p"
column  = 7
w       = 0.6
l       = 0.13
drain   = "REP_LOAD"
gate    = "VSS"
source  = "VDD"

[[device]]
name    = "load_lower"
type    = "pmos"
row     = "p"
column  = 8
w       = 0.6
l       = 0.13
drain   = "REP"
gate    = "VSS"
source  = "REP_LOAD"

# amplifier, mirror ratio 3
[[device]]
name    = "amp_rep"
type    = "nmos"
row     = "na"
column  = 11
w       = 0.45
l       = 0.5
drain   = "MIR"
gate    = "REP"
source  = "AMP_TAIL"

[[device]]
name    = "amp_ref"
type    = "nmos"
row     = "na"
column  = 13
w       = 0.45
l       = 0.5
fingers = 3
drain   = "VBN"
gate    = "VREF"
source  = "AMP_TAIL"

[[device]]
name    = "mirror_out"
type    = "pmos"
row     = "p"
column  = 10
w       = 0.45
l       = 0.13
fingers = 3
drain   = "VBN"
gate    = "MIR"
source  = "VDD"

[[device]]
name    = "mirror_in"
type    = "pmos"
row     = "p"
column  = 13
w       = 0.45
l       = 0.13
drain   = "MIR"
gate    = "MIR"
source  = "VDD"

# amplifier tail and its resistor-fed diode
[[device]]
name    = "amp_tail"
type    = "nmos"
row     = "nb"
column  = 12
w       = 0.75
l       = 0.6
drain   = "AMP_TAIL"
gate    = "NB"
source  = "VSS"

[[device]]
name    = "diode"
type    = "nmos"
row     = "nb"
column  = 14
w       = 0.75
l       = 0.5
drain   = "NB"
gate    = "NB"
source  = "VSS"

[[device]]
name    = "bias"
type    = "rhigh"
row     = "r"
column  = 29
w       = 0.5
l       = 1.86
fingers = 7
ends    = ["VDD", "NB"]

# reference divider, VREF = 2/3 VDD
[[device]]
name    = "divider_upper"
type    = "rhigh"
row     = "r"
column  = 17
w       = 0.5
l       = 1.86
fingers = 3
ends    = ["VREF", "VDD"]

[[device]]
name    = "divider_middle"
type    = "rhigh"
row     = "r"
column  = 21
w       = 0.5
l       = 1.86
fingers = 3
ends    = ["DIV", "VREF"]

[[device]]
name    = "divider_lower"
type    = "rhigh"
row     = "r"
column  = 25
w       = 0.5
l       = 1.86
fingers = 3
ends    = ["DIV", "VSS"]

# compensation
[[device]]
name    = "cap"
type    = "moscap"
row     = "cap"
column  = 20
w       = 9.6
l       = 2.0
gate    = "VBN"
source  = "VSS"
