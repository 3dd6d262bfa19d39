# SG13G2 layers and rules

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

# Row and site, measured from sg13g2_stdcell
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
SITE_NAME = "CoreSite"
RAIL_WIDTH = 0.44
TIE_HEIGHT = 0.30
TIE_CONT_PITCH = 0.48
TIE_CONT_OFFSET = 0.16
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
NWELL_OVERHANG = 0.24
PSD_PMOS_BOTTOM = 1.76
PSD_PMOS_TOP = 3.60
PSD_OVERHANG = 0.07
PSD_TIE_BOTTOM = -0.18
PSD_TIE_TOP = 0.18
PIN_GRID_X = 0.48
PIN_GRID_Y = 0.42

# Design-rule values used by the primitives
GRID = 0.005
ACT_A = 0.15     # Activ width
ACT_B = 0.21     # Activ space
ACT_C = 0.23     # Activ drain/source extension past a gate
GAT_A = 0.13     # GatPoly width, 1.2 V devices
GAT_B = 0.18     # GatPoly space
GAT_C = 0.18     # GatPoly end cap past Activ
GAT_D = 0.07     # GatPoly space to Activ
GAT_E = 0.09     # GatPoly area
CNT_A = 0.16     # Cont size
CNT_B = 0.18     # Cont space
CNT_C = 0.07     # Activ enclosure of Cont
CNT_D = 0.07     # GatPoly enclosure of Cont
CNT_E = 0.14     # Cont on GatPoly space to Activ
CNT_F = 0.11     # Cont on Activ space to GatPoly
M1_A = 0.16      # Metal1 width
M1_B = 0.18      # Metal1 space
M1_C1 = 0.05     # Metal1 end cap over Cont
M1_D = 0.09      # Metal1 area
V1_A = 0.19      # Via1 size
V1_B = 0.22      # Via1 space
V1_C = 0.01      # Metal1 enclosure of Via1
V1_C1 = 0.05     # Metal1 end cap over Via1
# Single-cut Via1 of the kit tech LEF, half sizes (x, y) of each layer's rectangle
VIA1_SINGLE_CUT = {
    "Via1_XX": {"Metal1": (0.145, 0.105), "Via1": (0.095, 0.095), "Metal2": (0.145, 0.100)},
    "Via1_XY": {"Metal1": (0.145, 0.105), "Via1": (0.095, 0.095), "Metal2": (0.100, 0.145)},
    "Via1_YX": {"Metal1": (0.105, 0.145), "Via1": (0.095, 0.095), "Metal2": (0.145, 0.100)},
    "Via1_YY": {"Metal1": (0.105, 0.145), "Via1": (0.095, 0.095), "Metal2": (0.100, 0.145)},
}
VIA1_XX_M1_HALF = VIA1_SINGLE_CUT["Via1_XX"]["Metal1"]
VIA1_YY_M1_HALF = VIA1_SINGLE_CUT["Via1_YY"]["Metal1"]
VIA1_FOOTPRINTS = {"Via1_XX": VIA1_XX_M1_HALF, "Via1_YY": VIA1_YY_M1_HALF}
M2_A = 0.20      # Metal2 width
M2_B = 0.21      # Metal2 space
M2_C = 0.005     # Metal2 enclosure of Via1
M2_C1 = 0.05     # Metal2 end cap over Via1
M2_D = 0.144     # Metal2 area
NW_C = 0.31      # NWell enclosure of P+ Activ
NW_D = 0.31      # NWell space to N+ Activ
PSD_I = 0.30     # pSD enclosure of a PFET gate
PSD_J = 0.30     # pSD space to an NFET gate

# Device bounds inside the row
NMOS_GATE_BOTTOM = PSD_TIE_TOP + PSD_J                  # 0.48
NMOS_TOP_LIMIT = NWELL_BOTTOM - NW_D                      # 1.44
PMOS_BOTTOM_LIMIT = PSD_PMOS_BOTTOM + PSD_I               # 2.06
PMOS_TOP_LIMIT = PSD_PMOS_TOP - PSD_I                     # 3.30
NMOS_MAX_WIDTH = NMOS_TOP_LIMIT - NMOS_GATE_BOTTOM        # 0.96
PMOS_MAX_WIDTH = PMOS_TOP_LIMIT - PMOS_BOTTOM_LIMIT       # 1.24

# Kit device names
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)


# Integer geometry
#
# Every drawn coordinate is an integer number of nanometres, the database unit,
# so that no float sum can move a shape between Python releases. Values in um
# are turned into nanometres once, exactly, and a value off the grid is refused.
DBU = 0.001
GRID_NM = 5


def nm(value):
    """Exact nanometres of a length in um that lies on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{value!r} is not a length in um")
    units = round(value * 1000)
    if abs(value * 1000 - units) > 1e-6 or units % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return units


def um_text(units):
    """A length in nanometres written in um, exactly, with no trailing zeros."""
    sign = "-" if units < 0 else ""
    whole, fraction = divmod(abs(units), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


def halve(length):
    """Half of a length in nm, rounded down to the grid.

    When the length is an odd number of grid steps, the lower (left or bottom)
    part gets the smaller half, so a strip centred in a cell sits one step
    nearer its left edge.
    """
    return length // (2 * GRID_NM) * GRID_NM


def grid_ceil(length):
    """A length in nm rounded up to the grid."""
    return -(-length // GRID_NM) * GRID_NM


def nearest(position, pitch):
    """The multiple of pitch nearest position, both in nm, taking the lower one on a tie."""
    steps, rest = divmod(position, pitch)
    return (steps + (1 if 2 * rest > pitch else 0)) * pitch
