# ============================================================================
# ipcalm_rbias_1.sym  replica bias, VBN for a swing of VDD/3
# ============================================================================

cell  = "ipcalm_rbias_1"
class = "core"
sites = 44
ports = ["VBN", "VDD", "VSS"]

# The replica's NMOS devices stand at the cell's left end, and the
# amplifier's tail and its pair follow, under the rhigh stack, whose lower
# heads and implants reach below the NWell edge. The pair's REP device stands
# next to the diode, so that REP and MIR stay short. The diode shares its VSS
# column with the capacitor's series resistor, and the capacitor stands under
# the mirror and the rppd loads, which keep inside the band, so its gate can
# be long. Each MOS row puts its gate contacts on a Metal1 track (2.94, 3.36
# and 3.78 um).
#
# The stack's pSD opening runs through the top edge and is 9.14 um wide, so
# that two openings in mirrored rows 23 sites apart keep 1.90 um of pSD
# between them.

[[row]]
name = "n"
kind = "n"
y    = 1.38

[[row]]
name = "na"
kind = "n"
y    = 1.66

[[row]]
name = "nb"
kind = "n"
y    = 1.54

[[row]]
name = "cap"
kind = "n"
y    = 1.07

[[row]]
name = "p"
kind = "p"
y    = 5.44

[[row]]
name = "r"
kind = "r"
y    = 4.19

[[row]]
name = "load_lower"
kind = "r"
y    = 4.61

[[row]]
name = "load_upper"
kind = "r"
y    = 5.97

# replica at half current, loads, switches and tails in series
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
name    = "switch_lower"
type    = "nmos"
row     = "n"
column  = 8
w       = 2.0
l       = 0.13
drain   = "REP_SW"
gate    = "VDD"
source  = "REP_TAIL"

[[device]]
name    = "switch_upper"
type    = "nmos"
row     = "n"
column  = 9
w       = 2.0
l       = 0.13
drain   = "REP"
gate    = "VDD"
source  = "REP_SW"

[[device]]
name    = "load_lower"
type    = "rppd"
row     = "load_lower"
column  = 31
w       = 0.5
l       = 3.55
ends    = ["REP", "REP_LOAD"]

[[device]]
name    = "load_upper"
type    = "rppd"
row     = "load_upper"
column  = 31
w       = 0.5
l       = 3.55
ends    = ["REP_LOAD", "VDD"]

# amplifier, mirror ratio 2
[[device]]
name    = "amp_rep"
type    = "nmos"
row     = "na"
column  = 18
w       = 1.3
l       = 0.64
drain   = "MIR"
gate    = "REP"
source  = "AMP_TAIL"

[[device]]
name    = "amp_ref"
type    = "nmos"
row     = "na"
column  = 14
w       = 1.3
l       = 0.5
fingers = 2
drain   = "VBN"
gate    = "VREF"
source  = "AMP_TAIL"

[[device]]
name    = "mirror_in"
type    = "pmos"
row     = "p"
column  = 24
w       = 1.2
l       = 0.2
drain   = "MIR"
gate    = "MIR"
source  = "VDD"

[[device]]
name    = "mirror_out"
type    = "pmos"
row     = "p"
column  = 26
w       = 1.2
l       = 0.2
fingers = 2
drain   = "VBN"
gate    = "MIR"
source  = "VDD"

# amplifier tail and its diode, fed through the bias resistor and a PMOS
[[device]]
name    = "amp_tail"
type    = "nmos"
row     = "n"
column  = 11
w       = 2.0
l       = 0.55
drain   = "AMP_TAIL"
gate    = "NB"
source  = "VSS"

[[device]]
name    = "diode"
type    = "nmos"
row     = "nb"
column  = 21
w       = 1.0
l       = 1.15
drain   = "NB"
gate    = "NB"
source  = "VSS"

# reference divider, VREF = 2/3 VDD, and the amplifier's bias resistor
[[device]]
name    = "divider_upper"
type    = "rhigh"
row     = "r"
column  = 1
w       = 0.5
l       = 1.86
fingers = 3
ends    = ["VREF", "VDD"]

[[device]]
name    = "divider_middle"
type    = "rhigh"
row     = "r"
column  = 5
w       = 0.5
l       = 1.86
fingers = 3
ends    = ["DIV", "VREF"]

[[device]]
name    = "divider_lower"
type    = "rhigh"
row     = "r"
column  = 9
w       = 0.5
l       = 1.86
fingers = 3
ends    = ["DIV", "VSS"]

[[device]]
name    = "bias"
type    = "rhigh"
row     = "r"
column  = 13
w       = 0.56
l       = 1.86
fingers = 3
ends    = ["VDD", "NBF"]

[[device]]
name    = "feed"
type    = "pmos"
row     = "p"
column  = 20
w       = 0.34
l       = 1.0
drain   = "NB"
gate    = "VSS"
source  = "NBF"

# compensation, the capacitor with an NMOS resistor in series
[[device]]
name    = "cap"
type    = "moscap"
row     = "cap"
column  = 27
w       = 5.9
l       = 2.42
gate    = "VBN"
source  = "CAP_S"

[[device]]
name    = "zero"
type    = "nmos"
row     = "nb"
column  = 24
w       = 1.0
l       = 0.5
drain   = "CAP_S"
gate    = "VDD"
source  = "VSS"
