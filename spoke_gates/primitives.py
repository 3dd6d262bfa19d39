# Layout primitives

import klayout.db as db

from spoke_gates import tech


class ParameterError(ValueError):
    """A primitive or gate was given parameters it cannot draw."""


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def box(cell, spec, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), spec)).insert(
        db.DBox(tech.snap(left), tech.snap(bottom), tech.snap(right), tech.snap(top)))


def _numbers(values, name):
    if isinstance(values, str):
        values = [item for item in values.replace(";", ",").split(",") if item.strip()]
    try:
        return [float(value) for value in values]
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a list of numbers, got {values!r}") from None


def _on_grid(value, name):
    if abs(tech.snap(value) - value) > 1e-9:
        raise ParameterError(f"{name} {value} um is off the {tech.GRID} um grid")


# MOS stack

CONTACT_END = tech.CNT_C + tech.CNT_A + tech.CNT_F     # contacted strip end, 0.34 um
CONTACT_GAP = 2 * tech.CNT_F + tech.CNT_A              # contacted region between gates, 0.38 um


def check_mos_stack(device, widths, gaps, length=tech.GAT_A, contacted=None, align="bottom", jogs=None):
    """Return the checked stack parameters as plain lists, or raise ParameterError."""
    if device not in tech.DEVICES:
        raise ParameterError(f"unknown device {device!r}, expected one of {', '.join(tech.DEVICES)}")
    widths = _numbers(widths, "widths")
    gaps = _numbers(gaps, "gaps")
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
    if align not in ("bottom", "top"):
        raise ParameterError(f"align must be bottom or top, got {align!r}")
    if length < tech.GAT_A - 1e-9:
        raise ParameterError(f"gate length {length} um is below Gat.a ({tech.GAT_A} um)")
    _on_grid(length, "gate length")

    limit = tech.snap(tech.NMOS_MAX_WIDTH if device == tech.NMOS else tech.PMOS_MAX_WIDTH)
    for index, width in enumerate(widths):
        _on_grid(width, f"width of device {index}")
        if width < tech.ACT_A - 1e-9:
            raise ParameterError(f"device {index} width {width} um is below Act.a ({tech.ACT_A} um)")
        if width > limit + 1e-9:
            raise ParameterError(f"device {index} width {width} um is above the {limit} um that the row allows")

    for index, (gap, flag) in enumerate(zip(gaps, contacted)):
        _on_grid(gap, f"diffusion length {index}")
        end = index in (0, len(gaps) - 1)
        if flag:
            least = CONTACT_END if end else CONTACT_GAP
        else:
            least = tech.ACT_C if end else tech.GAT_B
        if gap < least - 1e-9:
            kind = "contacted" if flag else "plain"
            raise ParameterError(f"{kind} diffusion {index} is {gap} um long, below {least:.3f} um")
        if flag and min(_neighbour_widths(widths, index)) < tech.CNT_A + 2 * tech.CNT_C - 1e-9:
            raise ParameterError(f"diffusion {index} is too narrow for a contact")

    for index, jog in enumerate(jogs):
        left, right = widths[index], widths[index + 1]
        gap = gaps[index + 1]
        if jog is None or abs(left - right) < 1e-9:
            continue
        _on_grid(jog, f"jog {index}")
        if left > right and not (tech.ACT_C - 1e-9 <= jog <= gap - tech.GAT_D + 1e-9):
            raise ParameterError(f"jog {index} at {jog} um must lie {tech.ACT_C} um past the wide gate and "
                                 f"{tech.GAT_D} um short of the narrow one")
        if right > left and not (tech.GAT_D - 1e-9 <= jog <= gap - tech.ACT_C + 1e-9):
            raise ParameterError(f"jog {index} at {jog} um must lie {tech.GAT_D} um past the narrow gate and "
                                 f"{tech.ACT_C} um short of the wide one")
    return dict(device=device, widths=widths, gaps=gaps, length=length, contacted=contacted,
                align=align, jogs=jogs)


def _neighbour_widths(widths, region):
    return [widths[index] for index in (region - 1, region) if 0 <= index < len(widths)]


def stack_columns(gaps, length, x=0.0):
    """Left edges of the gates of a stack whose diffusion starts at x."""
    columns = []
    position = x + gaps[0]
    for gap in gaps[1:]:
        columns.append(position)
        position += length + gap
    return columns


def draw_mos_stack(cell, device, widths, gaps, length=tech.GAT_A, contacted=None, align="bottom", jogs=None,
                   x=0.0, y=0.0):
    """Draw Activ and straight gates; y is the bottom (or top) edge of the stack."""
    spec = check_mos_stack(device, widths, gaps, length, contacted, align, jogs)
    widths, gaps, jogs = spec["widths"], spec["gaps"], spec["jogs"]
    columns = stack_columns(gaps, length, x)

    # device boundaries along the strip
    edges = [x]
    for index in range(len(widths) - 1):
        gate_right = columns[index] + length
        gap = gaps[index + 1]
        jog = jogs[index] if jogs[index] is not None else gap / 2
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
        box(cell, tech.GATPOLY, left, bottom - tech.GAT_C, left + length, top + tech.GAT_C)
    return columns


# Contact and Metal1 strap rows

def check_contact_row(count, pitch=tech.CNT_A + tech.CNT_B, direction="vertical"):
    if not isinstance(count, int) or count < 1:
        raise ParameterError(f"a contact row needs one contact or more, got {count!r}")
    if pitch < tech.CNT_A + tech.CNT_B - 1e-9:
        raise ParameterError(
            f"contact pitch {pitch} um is below Cnt.a plus Cnt.b ({tech.snap(tech.CNT_A + tech.CNT_B)} um)")
    _on_grid(pitch, "contact pitch")
    if direction not in ("vertical", "horizontal"):
        raise ParameterError(f"direction must be vertical or horizontal, got {direction!r}")


def draw_contact_row(cell, x, y, count=1, pitch=tech.CNT_A + tech.CNT_B, direction="vertical", metal=True):
    """Draw count contacts from the lower left corner (x, y), with a Metal1 strap over them."""
    check_contact_row(count, pitch, direction)
    step_x, step_y = (0.0, pitch) if direction == "vertical" else (pitch, 0.0)
    for index in range(count):
        left = x + index * step_x
        bottom = y + index * step_y
        box(cell, tech.CONT, left, bottom, left + tech.CNT_A, bottom + tech.CNT_A)
    if metal:
        right = x + (count - 1) * step_x + tech.CNT_A
        top = y + (count - 1) * step_y + tech.CNT_A
        if direction == "vertical":
            box(cell, tech.METAL1, x, y - tech.M1_C1, right, top + tech.M1_C1)
        else:
            box(cell, tech.METAL1, x - tech.M1_C1, y, right + tech.M1_C1, top)


# Well and substrate ties

def check_tie(width, kind):
    if kind not in ("substrate", "well"):
        raise ParameterError(f"tie kind must be substrate or well, got {kind!r}")
    if width < tech.SITE_WIDTH - 1e-9:
        raise ParameterError(f"tie width {width} um is below one site ({tech.SITE_WIDTH} um)")
    sites = width / tech.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise ParameterError(f"tie width {width} um is not a whole number of {tech.SITE_WIDTH} um sites")


def draw_tie(cell, width, kind):
    """Draw the tie strip, its contacts and the Metal1 rail along one row edge."""
    check_tie(width, kind)
    centre = 0.0 if kind == "substrate" else tech.ROW_HEIGHT
    half = tech.TIE_HEIGHT / 2
    box(cell, tech.ACTIV, 0, centre - half, width, centre + half)
    box(cell, tech.METAL1, 0, centre - tech.RAIL_WIDTH / 2, width, centre + tech.RAIL_WIDTH / 2)

    # contacts on the site pitch
    sites = int(round(width / tech.SITE_WIDTH))
    for index in range(sites):
        left = tech.TIE_CONT_OFFSET + index * tech.TIE_CONT_PITCH
        box(cell, tech.CONT, left, centre - tech.CNT_A / 2, left + tech.CNT_A, centre + tech.CNT_A / 2)

    # p+ implant over the substrate tie only
    if kind == "substrate":
        box(cell, tech.PSD, -tech.PSD_OVERHANG, tech.PSD_TIE_BOTTOM, width + tech.PSD_OVERHANG, tech.PSD_TIE_TOP)


# PCell parameter strings

def pcell_list(values):
    """Write numbers as a PCell list parameter, with - for an empty entry."""
    return ",".join("-" if value is None else f"{value:g}" for value in values)


def _flags(text):
    if not text:
        return None
    return [item.strip() not in ("0", "false", "no") for item in text.split(",")]


def _optional_numbers(text):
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
            self.param("pitch", self.TypeDouble, "Pitch (um)", default=tech.CNT_A + tech.CNT_B)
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
        params.get("count", 1), params.get("pitch", tech.CNT_A + tech.CNT_B), params.get("direction", "vertical")),
    "Tie": lambda params: check_tie(params.get("width", tech.SITE_WIDTH), params.get("kind", "substrate")),
}
