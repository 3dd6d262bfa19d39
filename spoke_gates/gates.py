# Threshold-gate PCell

import itertools

import klayout.db as db

from spoke_gates import tech
from spoke_gates.primitives import ParameterError, box, pcell_list, stack_columns

TOPOLOGIES = ("su", "vb")
OUTPUTS = ("inverter", "schmitt")
INPUT_NAMES = ("A", "B", "C", "D")

# Parameter sets the PCell can draw now
DRAWN = {
    (2, (1, 1), "su", "inverter", 1),
}


def parse_weights(weights):
    if isinstance(weights, str):
        weights = [item for item in weights.replace(";", ",").split(",") if item.strip()]
    try:
        values = tuple(int(str(weight).strip()) for weight in weights)
    except ValueError:
        raise ParameterError(f"weights must be whole numbers, got {weights!r}") from None
    return values


def truth_table(threshold, weights):
    """Map every input vector to 'set', 'reset' or 'hold'."""
    table = {}
    for vector in itertools.product((0, 1), repeat=len(weights)):
        total = sum(weight for weight, bit in zip(weights, vector) if bit)
        if total >= threshold:
            table[vector] = "set"
        elif not any(vector):
            table[vector] = "reset"
        else:
            table[vector] = "hold"
    return table


def check_gate(threshold, weights, topology, output, drive):
    """Refuse parameters before any cell exists, because KLayout turns a PCell error into an empty cell."""
    weights = parse_weights(weights)
    if not weights:
        raise ParameterError("a threshold gate needs at least one input")
    if len(weights) > len(INPUT_NAMES):
        raise ParameterError(f"at most {len(INPUT_NAMES)} inputs are named, got {len(weights)}")
    if any(weight < 1 for weight in weights):
        raise ParameterError(f"every weight must be 1 or more, got {weights}")
    if not isinstance(threshold, int) or threshold < 1:
        raise ParameterError(f"threshold must be a whole number of 1 or more, got {threshold!r}")
    if threshold > sum(weights):
        raise ParameterError(f"threshold {threshold} exceeds the weight sum {sum(weights)}, so the gate never sets")
    if "hold" not in truth_table(threshold, weights).values():
        raise ParameterError(
            f"threshold {threshold} on weights {weights} has no hold vector, so the cell would hold no state")
    if topology not in TOPOLOGIES:
        raise ParameterError(f"topology must be one of {', '.join(TOPOLOGIES)}, got {topology!r}")
    if output not in OUTPUTS:
        raise ParameterError(f"output stage must be one of {', '.join(OUTPUTS)}, got {output!r}")
    if not isinstance(drive, int) or drive < 1:
        raise ParameterError(f"drive must be a whole number of 1 or more, got {drive!r}")
    key = (threshold, weights, topology, output, drive)
    if key not in DRAWN:
        raise ParameterError(
            f"threshold {threshold}, weights {weights}, topology {topology}, output {output}, drive {drive} "
            "is a valid gate that the PCell does not draw yet")
    return key


# Layout helpers

def _contact(cell, centre_x, centre_y):
    half = tech.CNT_A / 2
    box(cell, tech.CONT, centre_x - half, centre_y - half, centre_x + half, centre_y + half)


def _poly_contact(cell, centre_x, centre_y):
    _contact(cell, centre_x, centre_y)
    reach = tech.CNT_A / 2 + tech.CNT_D
    box(cell, tech.GATPOLY, centre_x - reach, centre_y - reach, centre_x + reach, centre_y + reach)


def _via1(cell, centre_x, centre_y, metal1="horizontal", metal2="vertical"):
    half = tech.V1_A / 2
    box(cell, tech.VIA1, centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    for spec, direction, side, cap in ((tech.METAL1, metal1, tech.V1_C, tech.V1_C1),
                                       (tech.METAL2, metal2, tech.M2_C, tech.M2_C1)):
        along, across = (cap, side) if direction == "horizontal" else (side, cap)
        box(cell, spec, centre_x - half - along, centre_y - half - across,
            centre_x + half + along, centre_y + half + across)


# Sutherland TH22, X1
#
# Gate columns run QB B A Q A B from the left in one diffusion strip per row.
# QB crosses between the rows on Metal2, because Q, A and B all have to pass
# its drain column on Metal1.

TH22_WIDTH = 8 * tech.SITE_WIDTH
TH22_STRIP_X = 0.33
TH22_GAPS = (0.34, 0.38, 0.39, 0.38, 0.38, 0.38, 0.34)
TH22_CONTACTED = (1, 1, 0, 1, 1, 1, 1)
TH22_NMOS = (0.74, 0.74, 0.74, 0.42, 0.42, 0.42)
TH22_PMOS = (1.12, 1.12, 1.12, 0.42, 0.42, 0.42)
TH22_JOGS = (None, None, 0.27, None, None)

# gate contacts sit beside their columns, over the diffusion to the right
TH22_PAD_OFFSETS = (0.115, 0.125, 0.10, 0.115, 0.115, 0.115)

# Metal1 track centres
Y_LOW_CONTACT = 0.63
Y_HIGH_CONTACT = 3.15
Y_KEEPER_N = 1.02
Y_Q = 1.36
Y_PADS = 1.75
Y_A = 1.70
Y_B = 2.08
Y_QB = 2.48
Y_KEEPER_P = 2.76
Y_Q_PMOS_CONTACTS = 2.33

# pin access points on the 0.48 by 0.42 um grid
PIN_Q = (0.48, 1.26)
PIN_A = (2.88, 1.68)
PIN_B = (3.36, 2.10)
VIA_HALF_LONG, VIA_HALF_SHORT = tech.VIA1_XX_M1_HALF


def _diffusion_centres(columns):
    """Contact x of each diffusion region, 0.11 um from the gate beside it."""
    half = tech.CNT_A / 2
    first = columns[0] - tech.CNT_F - half
    last = columns[-1] + tech.GAT_A + tech.CNT_F + half
    middle = [(columns[index] + tech.GAT_A + columns[index + 1]) / 2 for index in range(len(columns) - 1)]
    return [first] + middle + [last]


def _place(cell, name, params, x, y):
    layout = cell.layout()
    variant = layout.create_cell(name, params)
    if variant is None:
        raise ParameterError(f"primitive {name} is not registered in this layout")
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def _strap(cell, x, y, count=1):
    """Contacts centred at (x, y) upwards, with their Metal1."""
    _place(cell, "ContactRow", {"count": count, "direction": "vertical"},
           x - tech.CNT_A / 2, y - tech.CNT_A / 2)


def draw_th22_su(cell):
    width = TH22_WIDTH
    columns = stack_columns(TH22_GAPS, tech.GAT_A, TH22_STRIP_X)
    diffusion = _diffusion_centres(columns)
    gate = [left + tech.GAT_A / 2 for left in columns]

    # frame, wells and ties
    box(cell, tech.PR_BOUNDARY, 0, 0, width, tech.ROW_HEIGHT)
    box(cell, tech.NWELL, -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM, width + tech.NWELL_OVERHANG, tech.NWELL_TOP)
    box(cell, tech.PSD, -tech.PSD_OVERHANG, tech.PSD_PMOS_BOTTOM, width + tech.PSD_OVERHANG, tech.PSD_PMOS_TOP)
    _place(cell, "Tie", {"width": width, "kind": "substrate"}, 0, 0)
    _place(cell, "Tie", {"width": width, "kind": "well"}, 0, 0)

    # device strips
    common = {"gaps": pcell_list(TH22_GAPS), "contacted": pcell_list(TH22_CONTACTED), "jogs": pcell_list(TH22_JOGS)}
    _place(cell, "MosStack", dict(common, device=tech.NMOS, widths=pcell_list(TH22_NMOS), align="bottom"),
           TH22_STRIP_X, tech.NMOS_GATE_BOTTOM)
    _place(cell, "MosStack", dict(common, device=tech.PMOS, widths=pcell_list(TH22_PMOS), align="top"),
           TH22_STRIP_X, tech.PMOS_TOP_LIMIT)

    # poly joining each NMOS gate to the PMOS gate above it
    for index, left in enumerate(columns):
        bottom = tech.NMOS_GATE_BOTTOM + TH22_NMOS[index] + tech.GAT_C
        top = tech.PMOS_TOP_LIMIT - TH22_PMOS[index] - tech.GAT_C
        box(cell, tech.GATPOLY, left, bottom - 0.01, left + tech.GAT_A, top + 0.01)

    d_q, d_rail, d_qb, d_kn, d_rail2, d_kn2 = (diffusion[i] for i in (0, 1, 3, 4, 5, 6))
    nets = {name: [] for name in ("Q", "A", "B")}

    def metal(net, left, bottom, right, top):
        box(cell, tech.METAL1, left, bottom, right, top)
        if net in nets:
            nets[net].append((left, bottom, right, top))

    # diffusion contacts
    _strap(cell, d_q, Y_LOW_CONTACT, 2)
    _strap(cell, d_q, Y_Q_PMOS_CONTACTS, 3)
    for x in (d_rail, d_qb, d_kn, d_rail2, d_kn2):
        _strap(cell, x, Y_LOW_CONTACT)
        _strap(cell, x, Y_HIGH_CONTACT)
    half = tech.M1_A / 2
    low_top = Y_LOW_CONTACT + tech.CNT_A / 2 + tech.M1_C1
    high_bottom = Y_HIGH_CONTACT - tech.CNT_A / 2 - tech.M1_C1

    # rails to sources
    for x in (d_rail, d_rail2):
        box(cell, tech.METAL1, x - half, 0, x + half, low_top)
        box(cell, tech.METAL1, x - half, high_bottom, x + half, tech.ROW_HEIGHT)

    # keeper nodes between the two keeper diffusions
    for x in (d_kn, d_kn2):
        box(cell, tech.METAL1, x - half, low_top - 0.01, x + half, Y_KEEPER_N + half)
        box(cell, tech.METAL1, x - half, Y_KEEPER_P - half, x + half, high_bottom + 0.01)
    for y in (Y_KEEPER_N, Y_KEEPER_P):
        box(cell, tech.METAL1, d_kn - half, y - half, d_kn2 + half, y + half)

    # gate contacts
    x_qb_gate, x_b_gate, x_a_gate, x_q_gate, x_a_keep, x_b_keep = (
        centre + offset for centre, offset in zip(gate, TH22_PAD_OFFSETS))
    for x, y, column in ((x_qb_gate, Y_PADS, 0), (x_b_gate, Y_PADS, 1), (x_a_gate, Y_A, 2),
                         (x_q_gate, Y_Q, 3), (x_a_keep, Y_A, 4), (x_b_keep, Y_B, 5)):
        _poly_contact(cell, x, y)
        reach = tech.CNT_A / 2 + tech.CNT_D
        box(cell, tech.GATPOLY, columns[column], y - reach, x, y + reach)

    # Q: output strap and the line to the keeper gate
    q_left, q_right = PIN_Q[0] - VIA_HALF_SHORT, PIN_Q[0] + VIA_HALF_SHORT
    q_top = Y_Q_PMOS_CONTACTS + 2 * (tech.CNT_A + tech.CNT_B) + tech.CNT_A / 2 + tech.M1_C1
    metal("Q", q_left, Y_LOW_CONTACT - tech.CNT_A / 2 - tech.M1_C1, q_right, q_top)
    metal("Q", q_left, Y_Q - half, x_q_gate + half + tech.M1_C1, Y_Q + half)

    # A: set gate, keeper gate and the pin pad
    metal("A", x_a_gate - half - tech.M1_C1, Y_A - half, x_a_keep + half + tech.M1_C1, Y_A + half)
    metal("A", PIN_A[0] - VIA_HALF_LONG, PIN_A[1] - VIA_HALF_SHORT, x_a_keep + half + tech.M1_C1,
          PIN_A[1] + VIA_HALF_SHORT)

    # B: set gate stub, line to the keeper gate and the pin pad
    metal("B", x_b_gate - half, Y_PADS - half - tech.M1_C1, x_b_gate + half, Y_B + half)
    metal("B", x_b_gate - half, Y_B - half, x_b_keep + half + tech.M1_C1, Y_B + half)
    metal("B", PIN_B[0] - VIA_HALF_SHORT, PIN_B[1] - VIA_HALF_LONG, PIN_B[0] + VIA_HALF_SHORT,
          PIN_B[1] + VIA_HALF_LONG)

    # QB: output gate stub, line to Metal2, PMOS drain and the Metal2 crossing
    box(cell, tech.METAL1, x_qb_gate - half, Y_PADS - half - tech.M1_C1, x_qb_gate + half, Y_QB + half)
    box(cell, tech.METAL1, x_qb_gate - half, Y_QB - half, d_qb, Y_QB + half)
    box(cell, tech.METAL1, d_qb - half, Y_QB - half, d_qb + half, high_bottom + 0.01)
    _via1(cell, d_qb, Y_QB, metal1="horizontal", metal2="vertical")
    _via1(cell, d_qb, Y_LOW_CONTACT, metal1="vertical", metal2="vertical")
    landing = tech.M1_D / (tech.V1_A + 2 * tech.V1_C)
    bottom = Y_LOW_CONTACT - tech.V1_A / 2 - tech.V1_C1
    box(cell, tech.METAL1, d_qb - tech.V1_A / 2 - tech.V1_C, bottom, d_qb + tech.V1_A / 2 + tech.V1_C,
        bottom + landing + 0.01)
    box(cell, tech.METAL2, d_qb - tech.M2_A / 2, Y_LOW_CONTACT, d_qb + tech.M2_A / 2, Y_QB)

    # pins and labels
    for net, shapes in nets.items():
        for left, bottom, right, top in shapes:
            box(cell, tech.METAL1_PIN, left, bottom, right, top)
    label_at = {"Q": PIN_Q, "A": PIN_A, "B": PIN_B,
                "VSS": (width / 2, 0.0), "VDD": (width / 2, tech.ROW_HEIGHT)}
    for rail_y in (0.0, tech.ROW_HEIGHT):
        box(cell, tech.METAL1_PIN, 0, rail_y - tech.RAIL_WIDTH / 2, width, rail_y + tech.RAIL_WIDTH / 2)
    text_layer = cell.layout().layer(*tech.METAL1_LABEL)
    for name, (x, y) in label_at.items():
        cell.shapes(text_layer).insert(db.DText(name, db.DTrans(x, y)))
