# Layout primitives

import math

import klayout.db as db

from spoke_gates import tech


class ParameterError(ValueError):
    """A primitive or gate was given parameters it cannot draw."""


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def box(cell, spec, left, bottom, right, top):
    """Insert a rectangle given in integer nanometres on the 5 nm grid."""
    layout = cell.layout()
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise ParameterError(f"layout database unit is {layout.dbu} um, the library draws in {tech.DBU} um")
    for value in (left, bottom, right, top):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"coordinate {value!r} is not a whole number of nanometres")
        if value % tech.GRID_NM:
            raise ParameterError(f"coordinate {value} nm is off the {tech.GRID_NM} nm grid")
    cell.shapes(layer(layout, spec)).insert(db.Box(left, bottom, right, top))


def length(value, name):
    """A length in um, from a PCell parameter, as exact nanometres."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a length in um, got {value!r}") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} must be a finite length in um, got {value!r}")
    try:
        return tech.nm(number)
    except ValueError:
        raise ParameterError(f"{name} {value} um is off the {tech.GRID} um grid") from None


def _lengths(values, name):
    if isinstance(values, str):
        values = [item for item in values.replace(";", ",").split(",") if item.strip()]
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a list of numbers, got {values!r}") from None
    return [length(value, f"{name} entry {index}") for index, value in enumerate(values)]


# MOS stack

# Rule values in nm
ACT_A = tech.nm(tech.ACT_A)
ACT_C = tech.nm(tech.ACT_C)
GAT_A = tech.nm(tech.GAT_A)
GAT_B = tech.nm(tech.GAT_B)
GAT_C = tech.nm(tech.GAT_C)
GAT_D = tech.nm(tech.GAT_D)
CNT_A = tech.nm(tech.CNT_A)
CNT_B = tech.nm(tech.CNT_B)
CNT_C = tech.nm(tech.CNT_C)
M1_C1 = tech.nm(tech.M1_C1)
SITE = tech.nm(tech.SITE_WIDTH)

CONTACT_END = CNT_C + CNT_A + tech.nm(tech.CNT_F)     # contacted strip end, 340 nm
CONTACT_GAP = 2 * tech.nm(tech.CNT_F) + CNT_A         # contacted region between gates, 380 nm


def check_mos_stack(device, widths, gaps, gate_length=tech.GAT_A, contacted=None, align="bottom", jogs=None):
    """Return the checked stack parameters in nm as plain lists, or raise ParameterError."""
    if device not in tech.DEVICES:
        raise ParameterError(f"unknown device {device!r}, expected one of {', '.join(tech.DEVICES)}")
    widths = _lengths(widths, "widths")
    gaps = _lengths(gaps, "gaps")
    if not widths:
        raise ParameterError("a MOS stack needs at least one device")
    if len(gaps) != len(widths) + 1:
        raise ParameterError(
            f"{len(widths)} devices need {len(widths) + 1} diffusion lengths (two ends and the gaps between), "
            f"got {len(gaps)}")
    contacted = [True] * len(gaps) if contacted is None else [bool(flag) for flag in contacted]
    if len(contacted) != len(gaps):
        raise ParameterError("contacted needs one flag per diffusion region")
    jogs = [None] * (len(widths) - 1) if jogs is None else list(jogs)
    if len(jogs) != len(widths) - 1:
        raise ParameterError("jogs needs one entry per gap between devices")
    jogs = [None if jog is None else length(jog, f"jog {index}") for index, jog in enumerate(jogs)]
    if align not in ("bottom", "top"):
        raise ParameterError(f"align must be bottom or top, got {align!r}")
    gate = length(gate_length, "gate length")
    if gate < GAT_A:
        raise ParameterError(f"gate length {tech.um_text(gate)} um is below Gat.a ({tech.GAT_A} um)")

    limit = tech.nm(tech.NMOS_MAX_WIDTH if device == tech.NMOS else tech.PMOS_MAX_WIDTH)
    for index, width in enumerate(widths):
        if width < ACT_A:
            raise ParameterError(f"device {index} width {tech.um_text(width)} um is below Act.a ({tech.ACT_A} um)")
        if width > limit:
            raise ParameterError(f"device {index} width {tech.um_text(width)} um is above the "
                                 f"{tech.um_text(limit)} um that the row allows")

    for index, (gap, flag) in enumerate(zip(gaps, contacted)):
        end = index in (0, len(gaps) - 1)
        if flag:
            least = CONTACT_END if end else CONTACT_GAP
        else:
            least = ACT_C if end else GAT_B
        if gap < least:
            kind = "contacted" if flag else "plain"
            raise ParameterError(f"{kind} diffusion {index} is {tech.um_text(gap)} um long, below "
                                 f"{tech.um_text(least)} um")
        if flag and min(_neighbour_widths(widths, index)) < CNT_A + 2 * CNT_C:
            raise ParameterError(f"diffusion {index} is too narrow for a contact")

    for index, jog in enumerate(jogs):
        left, right = widths[index], widths[index + 1]
        gap = gaps[index + 1]
        if jog is None or left == right:
            continue
        if left > right and not ACT_C <= jog <= gap - GAT_D:
            raise ParameterError(f"jog {index} at {tech.um_text(jog)} um must lie {tech.ACT_C} um past the wide "
                                 f"gate and {tech.GAT_D} um short of the narrow one")
        if right > left and not GAT_D <= jog <= gap - ACT_C:
            raise ParameterError(f"jog {index} at {tech.um_text(jog)} um must lie {tech.GAT_D} um past the narrow "
                                 f"gate and {tech.ACT_C} um short of the wide one")
    return dict(device=device, widths=widths, gaps=gaps, length=gate, contacted=contacted,
                align=align, jogs=jogs)


def _neighbour_widths(widths, region):
    return [widths[index] for index in (region - 1, region) if 0 <= index < len(widths)]


def stack_columns(gaps, gate, x=0):
    """Left edges in nm of the gates of a stack whose diffusion starts at x."""
    columns = []
    position = x + gaps[0]
    for gap in gaps[1:]:
        columns.append(position)
        position += gate + gap
    return columns


def draw_mos_stack(cell, device, widths, gaps, gate_length=tech.GAT_A, contacted=None, align="bottom", jogs=None,
                   x=0, y=0):
    """Draw Activ and straight gates; x and y in nm, y the bottom (or top) edge of the stack."""
    spec = check_mos_stack(device, widths, gaps, gate_length, contacted, align, jogs)
    widths, gaps, jogs, length = spec["widths"], spec["gaps"], spec["jogs"], spec["length"]
    columns = stack_columns(gaps, length, x)

    # device boundaries along the strip
    edges = [x]
    for index in range(len(widths) - 1):
        gate_right = columns[index] + length
        gap = gaps[index + 1]
        jog = jogs[index] if jogs[index] is not None else tech.halve(gap)
        edges.append(gate_right + jog)
    edges.append(columns[-1] + length + gaps[-1])

    # active area, one rectangle per device
    for index, width in enumerate(widths):
        bottom, top = (y, y + width) if align == "bottom" else (y - width, y)
        box(cell, tech.ACTIV, edges[index], bottom, edges[index + 1], top)

    # gates with end caps
    for index, left in enumerate(columns):
        width = widths[index]
        bottom, top = (y, y + width) if align == "bottom" else (y - width, y)
        box(cell, tech.GATPOLY, left, bottom - GAT_C, left + length, top + GAT_C)
    return columns


# Contact and Metal1 strap rows

CONTACT_PITCH_UM = (CNT_A + CNT_B) / 1000


def check_contact_row(count, pitch=CONTACT_PITCH_UM, direction="vertical"):
    """Return the checked pitch in nm, or raise ParameterError."""
    if not isinstance(count, int) or count < 1:
        raise ParameterError(f"a contact row needs one contact or more, got {count!r}")
    step = length(pitch, "contact pitch")
    if step < CNT_A + CNT_B:
        raise ParameterError(
            f"contact pitch {tech.um_text(step)} um is below Cnt.a plus Cnt.b ({tech.um_text(CNT_A + CNT_B)} um)")
    if direction not in ("vertical", "horizontal"):
        raise ParameterError(f"direction must be vertical or horizontal, got {direction!r}")
    return step


def draw_contact_row(cell, x, y, count=1, pitch=CONTACT_PITCH_UM, direction="vertical", metal=True):
    """Draw count contacts from the lower left corner (x, y) in nm, with a Metal1 strap over them."""
    step = check_contact_row(count, pitch, direction)
    step_x, step_y = (0, step) if direction == "vertical" else (step, 0)
    for index in range(count):
        left = x + index * step_x
        bottom = y + index * step_y
        box(cell, tech.CONT, left, bottom, left + CNT_A, bottom + CNT_A)
    if metal:
        right = x + (count - 1) * step_x + CNT_A
        top = y + (count - 1) * step_y + CNT_A
        if direction == "vertical":
            box(cell, tech.METAL1, x, y - M1_C1, right, top + M1_C1)
        else:
            box(cell, tech.METAL1, x - M1_C1, y, right + M1_C1, top)


# Well and substrate ties

def check_tie(width, kind):
    """Return the checked width in nm, or raise ParameterError."""
    if kind not in ("substrate", "well"):
        raise ParameterError(f"tie kind must be substrate or well, got {kind!r}")
    units = length(width, "tie width")
    if units < SITE:
        raise ParameterError(f"tie width {tech.um_text(units)} um is below one site ({tech.SITE_WIDTH} um)")
    if units % SITE:
        raise ParameterError(f"tie width {tech.um_text(units)} um is not a whole number of "
                             f"{tech.SITE_WIDTH} um sites")
    return units


def draw_tie(cell, width, kind):
    """Draw the tie strip, its contacts and the Metal1 rail along one row edge."""
    units = check_tie(width, kind)
    centre = 0 if kind == "substrate" else tech.nm(tech.ROW_HEIGHT)
    half = tech.nm(tech.TIE_HEIGHT) // 2
    half_rail = tech.nm(tech.RAIL_WIDTH) // 2
    box(cell, tech.ACTIV, 0, centre - half, units, centre + half)
    box(cell, tech.METAL1, 0, centre - half_rail, units, centre + half_rail)

    # contacts on the site pitch
    for index in range(units // SITE):
        left = tech.nm(tech.TIE_CONT_OFFSET) + index * tech.nm(tech.TIE_CONT_PITCH)
        box(cell, tech.CONT, left, centre - CNT_A // 2, left + CNT_A, centre + CNT_A // 2)

    # p+ implant over the substrate tie only
    if kind == "substrate":
        overhang = tech.nm(tech.PSD_OVERHANG)
        box(cell, tech.PSD, -overhang, tech.nm(tech.PSD_TIE_BOTTOM), units + overhang, tech.nm(tech.PSD_TIE_TOP))


# PCell parameter strings

def pcell_list(lengths):
    """Write lengths in nm as a PCell list parameter in um, with - for an empty entry."""
    return ",".join("-" if value is None else tech.um_text(value) for value in lengths)


def flag_list(flags):
    return ",".join("1" if flag else "0" for flag in flags)


def _flags(text):
    if not text:
        return None
    return [item.strip() not in ("0", "false", "no") for item in text.split(",")]


def _optional_numbers(text):
    """Numbers in um of a PCell list, None for each -."""
    if not text:
        return None
    values = []
    for item in text.split(","):
        item = item.strip()
        if item in ("-", ""):
            values.append(None)
        else:
            try:
                values.append(float(item))
            except ValueError:
                raise ParameterError(f"expected a number or -, got {item!r}") from None
    return values


# PCell declarations

def _declarations():
    import klayout.db as pya

    class MosStack(pya.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("device", self.TypeString, "Device", default=tech.NMOS,
                       choices=[[name, name] for name in tech.DEVICES])
            self.param("widths", self.TypeString, "Widths per device (um)", default="0.74")
            self.param("gaps", self.TypeString, "Diffusion lengths, ends and gaps (um)", default="0.34,0.34")
            self.param("length", self.TypeDouble, "Gate length (um)", default=tech.GAT_A)
            self.param("align", self.TypeString, "Aligned edge", default="bottom",
                       choices=[["bottom", "bottom"], ["top", "top"]])
            self.param("contacted", self.TypeString, "Contacted regions (1 or 0 each)", default="")
            self.param("jogs", self.TypeString, "Width steps past each gap's left gate (um, - for middle)",
                       default="")

        def display_text_impl(self):
            return f"MosStack({self.device} {self.widths})"

        def produce_impl(self):
            draw_mos_stack(self.cell, self.device, self.widths, self.gaps, self.length,
                           _flags(self.contacted), self.align, _optional_numbers(self.jogs))

    class ContactRow(pya.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("count", self.TypeInt, "Contacts", default=1)
            self.param("pitch", self.TypeDouble, "Pitch (um)", default=CONTACT_PITCH_UM)
            self.param("direction", self.TypeString, "Direction", default="vertical",
                       choices=[["vertical", "vertical"], ["horizontal", "horizontal"]])

        def display_text_impl(self):
            return f"ContactRow({self.count})"

        def produce_impl(self):
            draw_contact_row(self.cell, 0, 0, self.count, self.pitch, self.direction)

    class Tie(pya.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("width", self.TypeDouble, "Width (um)", default=tech.SITE_WIDTH)
            self.param("kind", self.TypeString, "Kind", default="substrate",
                       choices=[["substrate", "substrate"], ["well", "well"]])

        def display_text_impl(self):
            return f"Tie({self.kind} {self.width})"

        def produce_impl(self):
            draw_tie(self.cell, self.width, self.kind)

    return {"MosStack": MosStack, "ContactRow": ContactRow, "Tie": Tie}


PRIMITIVE_CHECKS = {
    "MosStack": lambda params: check_mos_stack(
        params.get("device", tech.NMOS), params.get("widths", "0.74"), params.get("gaps", "0.34,0.34"),
        params.get("length", tech.GAT_A), _flags(params.get("contacted", "")), params.get("align", "bottom"),
        _optional_numbers(params.get("jogs", ""))),
    "ContactRow": lambda params: check_contact_row(
        params.get("count", 1), params.get("pitch", CONTACT_PITCH_UM), params.get("direction", "vertical")),
    "Tie": lambda params: check_tie(params.get("width", tech.SITE_WIDTH), params.get("kind", "substrate")),
}
