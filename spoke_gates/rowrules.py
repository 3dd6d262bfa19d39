# Row-rule measurement

import os
from dataclasses import dataclass, field

import klayout.db as db

from spoke_gates import tech

RULES = (
    "boundary",
    "site",
    "rail",
    "tie activ",
    "tie cont",
    "tie psd",
    "nwell",
    "pmos psd",
    "pin label",
    "pin access",
)

POWER_NAMES = ("VDD", "VSS")

# Either via footprint may serve, because the narrow output pins of the kit
# (0.23 um in sg13g2_inv_1) only take Via1_YY.
VIA_FOOTPRINTS = tech.VIA1_FOOTPRINTS

KIT_GDS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# Reach of the helper boxes, far outside any cell
FAR = 10**7


class RowRuleError(RuntimeError):
    pass


@dataclass
class Strip:
    left: int
    bottom: int
    right: int
    top: int


@dataclass
class Pin:
    box: db.Box
    names: list
    access: dict = field(default_factory=dict)

    @property
    def is_power(self):
        return bool(self.names) and all(name in POWER_NAMES for name in self.names)


@dataclass
class Measurement:
    cell: str
    dbu: float
    boundary: db.Box
    boundary_is_box: bool
    rails: dict
    ties: dict
    tie_contacts: dict
    tie_psd: Strip
    tap_psd_area: int
    nwell: Strip
    pmos_psd: Strip
    pins: list
    stray_labels: list


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RowRuleError("PDK_ROOT is not set, so the kit standard-cell GDS cannot be found")
    path = os.path.join(root, KIT_GDS)
    if not os.path.isfile(path):
        raise RowRuleError(f"kit standard-cell GDS not found at {path} (PDK_ROOT={root})")
    return path


def to_dbu(value, dbu):
    grid = round(tech.GRID / dbu)
    units = round(value / dbu)
    if abs(grid * dbu - tech.GRID) > 1e-9 or units % grid:
        raise RowRuleError(f"{value} um is not on the {tech.GRID} um grid at dbu {dbu}")
    return units


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(db.RecursiveShapeIterator(layout, cell, index))
    region.merge()
    return region


def layer_texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    iterator = db.RecursiveShapeIterator(layout, cell, index)
    texts = []
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            texts.append(shape.text.transformed(iterator.trans()))
        iterator.next()
    return texts


def strip(region, y):
    """Widest rectangle of region that crosses the line at y, or None.

    Device shapes that merge into a strip (the latch cells grow Activ out of the
    lower tie and notch the NWell) do not disturb that rectangle.
    """
    line = region & db.Region(db.Box(-FAR, y - 1, FAR, y + 1))
    pieces = [polygon.bbox() for polygon in line.each_merged()]
    if not pieces:
        return None
    widest = max(pieces, key=lambda box: box.width())

    # find the covered rows across that span
    reach = region.bbox()
    missing = db.Region(db.Box(widest.left, reach.bottom, widest.right, reach.top)) - region
    bottom, top = reach.bottom, reach.top
    for polygon in missing.each_merged():
        box = polygon.bbox()
        if box.top <= y:
            bottom = max(bottom, box.top)
        elif box.bottom >= y:
            top = min(top, box.bottom)
    return Strip(widest.left, bottom, widest.right, top)


def grid_access(pin, box, dbu):
    """Grid points at which each via footprint lies wholly inside the pin."""
    pitch_x = to_dbu(tech.PIN_GRID_X, dbu)
    pitch_y = to_dbu(tech.PIN_GRID_Y, dbu)
    access = {}
    for via, (half_x, half_y) in VIA_FOOTPRINTS.items():
        dx, dy = to_dbu(half_x, dbu), to_dbu(half_y, dbu)
        points = []
        for i in range(-(-(box.left + dx) // pitch_x), (box.right - dx) // pitch_x + 1):
            for j in range(-(-(box.bottom + dy) // pitch_y), (box.top - dy) // pitch_y + 1):
                x, y = i * pitch_x, j * pitch_y
                footprint = db.Region(db.Box(x - dx, y - dy, x + dx, y + dy))
                if (footprint - pin).is_empty():
                    points.append((x, y))
        access[via] = points
    return access


def measure(layout, cell):
    if isinstance(cell, str):
        name = cell
        if not layout.has_cell(name):
            raise RowRuleError(f"cell {name} not found in the layout")
        cell = layout.cell(name)
    dbu = layout.dbu

    # read the boundary
    boundary_region = layer_region(layout, cell, tech.PR_BOUNDARY)
    if boundary_region.is_empty():
        raise RowRuleError(f"cell {cell.name} has no prBoundary on {tech.PR_BOUNDARY}")
    boundary = boundary_region.bbox()
    boundary_is_box = boundary_region.is_box()

    activ = layer_region(layout, cell, tech.ACTIV)
    metal1 = layer_region(layout, cell, tech.METAL1)
    cont = layer_region(layout, cell, tech.CONT)
    psd = layer_region(layout, cell, tech.PSD)
    nwell = layer_region(layout, cell, tech.NWELL)
    rail_y = {"VSS": boundary.bottom, "VDD": boundary.top}

    # measure rails and ties
    rails = {net: strip(metal1, y) for net, y in rail_y.items()}
    ties = {net: strip(activ, y) for net, y in rail_y.items()}
    half_tie = to_dbu(tech.TIE_HEIGHT, dbu) // 2
    tie_contacts = {}
    for net, y in rail_y.items():
        band = db.Region(db.Box(-FAR, y - half_tie, FAR, y + half_tie))
        boxes = [polygon.bbox() for polygon in cont.each_merged() if not (band & db.Region(polygon)).is_empty()]
        tie_contacts[net] = sorted((box.left, box.bottom, box.right, box.top) for box in boxes)

    # measure implants and well
    tie_psd = strip(psd, rail_y["VSS"])
    tap_band = db.Region(db.Box(boundary.left, rail_y["VDD"] - half_tie, boundary.right, rail_y["VDD"] + half_tie))
    tap_psd_area = (psd & tap_band).area()
    nwell_mid = (to_dbu(tech.NWELL_BOTTOM, dbu) + to_dbu(tech.NWELL_TOP, dbu)) // 2
    pmos_mid = (to_dbu(tech.PSD_PMOS_BOTTOM, dbu) + to_dbu(tech.PSD_PMOS_TOP, dbu)) // 2
    nwell_strip = strip(nwell, nwell_mid)
    pmos_psd = strip(psd, pmos_mid)

    # collect pins and their labels
    pin_region = layer_region(layout, cell, tech.METAL1_PIN)
    labels = layer_texts(layout, cell, tech.METAL1_LABEL)
    pins = []
    placed = set()
    for polygon in pin_region.each_merged():
        names = []
        for index, text in enumerate(labels):
            if polygon.inside(text.position()):
                names.append(text.string)
                placed.add(index)
        pin = Pin(polygon.bbox(), sorted(set(names)))
        if not pin.is_power:
            pin.access = grid_access(db.Region(polygon), polygon.bbox(), dbu)
        pins.append(pin)
    stray_labels = [(text.string, text.x, text.y) for index, text in enumerate(labels) if index not in placed]

    return Measurement(
        cell=cell.name,
        dbu=dbu,
        boundary=boundary,
        boundary_is_box=boundary_is_box,
        rails=rails,
        ties=ties,
        tie_contacts=tie_contacts,
        tie_psd=tie_psd,
        tap_psd_area=tap_psd_area,
        nwell=nwell_strip,
        pmos_psd=pmos_psd,
        pins=pins,
        stray_labels=stray_labels,
    )


def um(value, dbu):
    return f"{value * dbu:.3f}"


def strip_violations(rule, what, measured, expected, dbu, sides_at_least=False):
    """Compare a strip edge by edge; with sides_at_least the sides may reach further out."""
    if measured is None:
        return [f"{rule}: {what} not found"]
    found = []
    for side in ("left", "bottom", "right", "top"):
        got, want = getattr(measured, side), getattr(expected, side)
        if sides_at_least and side == "left" and got <= want:
            continue
        if sides_at_least and side == "right" and got >= want:
            continue
        if got != want:
            reach = " or further out" if sides_at_least and side in ("left", "right") else ""
            found.append(f"{rule}: {what} {side} edge at {um(got, dbu)} um, expected {um(want, dbu)} um{reach}")
    return found


def violations(measured):
    dbu = measured.dbu
    box = measured.boundary
    height = to_dbu(tech.ROW_HEIGHT, dbu)
    site = to_dbu(tech.SITE_WIDTH, dbu)
    found = []

    # check boundary and site
    if not measured.boundary_is_box:
        found.append(f"boundary: prBoundary is not a single rectangle (extent {box})")
    if (box.left, box.bottom) != (0, 0):
        found.append(f"boundary: origin at ({um(box.left, dbu)}, {um(box.bottom, dbu)}) um, expected (0.000, 0.000) um")
    if box.height() != height:
        found.append(f"boundary: height {um(box.height(), dbu)} um, expected {um(height, dbu)} um")
    if box.width() <= 0 or box.width() % site:
        found.append(f"site: width {um(box.width(), dbu)} um is not a multiple of the {um(site, dbu)} um site")

    # check rails and ties
    rail_y = {"VSS": box.bottom, "VDD": box.top}
    half_rail = to_dbu(tech.RAIL_WIDTH, dbu) // 2
    half_tie = to_dbu(tech.TIE_HEIGHT, dbu) // 2
    for net, y in rail_y.items():
        expected = Strip(box.left, y - half_rail, box.right, y + half_rail)
        found += strip_violations("rail", f"{net} Metal1 rail", measured.rails[net], expected, dbu)
        expected = Strip(box.left, y - half_tie, box.right, y + half_tie)
        found += strip_violations("tie activ", f"{net} tie Activ", measured.ties[net], expected, dbu)

    # check tie contacts, which need not fill every pitch position (sg13g2_a21oi_1 has one in its VDD tie)
    pitch = to_dbu(tech.TIE_CONT_PITCH, dbu)
    offset = to_dbu(tech.TIE_CONT_OFFSET, dbu)
    size = to_dbu(tech.CNT_A, dbu)
    for net, y in rail_y.items():
        slots = {
            (x, y - size // 2, x + size, y + size // 2)
            for x in range(box.left + offset, box.right - size + 1, pitch)
        }
        contacts = measured.tie_contacts[net]
        if not contacts:
            found.append(f"tie cont: {net} tie holds no Cont, expected at least one")
        for contact in contacts:
            if contact not in slots:
                place = ", ".join(um(value, dbu) for value in contact)
                found.append(
                    f"tie cont: {net} tie Cont at ({place}) um is off the {um(pitch, dbu)} um pitch, "
                    f"expected a {um(size, dbu)} um square at x = {um(box.left + offset, dbu)} + {um(pitch, dbu)} k "
                    f"centred on y = {um(y, dbu)} um"
                )

    # check implants and well
    over = to_dbu(tech.PSD_OVERHANG, dbu)
    expected = Strip(box.left - over, to_dbu(tech.PSD_TIE_BOTTOM, dbu), box.right + over, to_dbu(tech.PSD_TIE_TOP, dbu))
    found += strip_violations("tie psd", "pSD over the VSS tie", measured.tie_psd, expected, dbu)
    if measured.tap_psd_area:
        area = measured.tap_psd_area * dbu * dbu
        found.append(f"tie psd: pSD covers {area:.4f} um2 of the VDD tie, expected none")
    # NWell may reach further than 0.24 um, as in sg13g2_dlhq_1 (0.25 and 0.30 um)
    over = to_dbu(tech.NWELL_OVERHANG, dbu)
    expected = Strip(box.left - over, to_dbu(tech.NWELL_BOTTOM, dbu), box.right + over, to_dbu(tech.NWELL_TOP, dbu))
    found += strip_violations("nwell", "NWell", measured.nwell, expected, dbu, sides_at_least=True)
    over = to_dbu(tech.PSD_OVERHANG, dbu)
    expected = Strip(box.left - over, to_dbu(tech.PSD_PMOS_BOTTOM, dbu), box.right + over, to_dbu(tech.PSD_PMOS_TOP, dbu))
    found += strip_violations("pmos psd", "pSD over the PMOS", measured.pmos_psd, expected, dbu)

    # check pins
    for pin in measured.pins:
        where = f"({um(pin.box.left, dbu)}, {um(pin.box.bottom, dbu)}; {um(pin.box.right, dbu)}, {um(pin.box.top, dbu)}) um"
        if not pin.names:
            found.append(f"pin label: pin shape at {where} carries no label")
        elif len(pin.names) > 1:
            found.append(f"pin label: pin shape at {where} carries several labels {', '.join(pin.names)}")
        if not pin.is_power and not any(pin.access.values()):
            name = "/".join(pin.names) or "unlabelled"
            vias = " or ".join(VIA_FOOTPRINTS)
            found.append(
                f"pin access: pin {name} at {where} holds no {vias} Metal1 footprint "
                f"at a ({tech.PIN_GRID_X}, {tech.PIN_GRID_Y}) um grid point, expected at least one"
            )
    named = {name for pin in measured.pins for name in pin.names}
    for name in POWER_NAMES:
        if name not in named:
            found.append(f"pin label: no pin shape carries a {name} label")
    for name, x, y in measured.stray_labels:
        found.append(f"pin label: label {name} at ({um(x, dbu)}, {um(y, dbu)}) um lies outside every pin shape")

    return found


def check_gds(path, cell_name):
    if not os.path.isfile(path):
        raise RowRuleError(f"GDS file {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RowRuleError(f"cannot read GDS file {path}: {error}") from error
    if not layout.has_cell(cell_name):
        raise RowRuleError(f"cell {cell_name} not found in {path}")
    return violations(measure(layout, cell_name))


def activ_margin(layout, cell):
    """Least distance in um from device Activ to a side of the prBoundary.

    The tie strips run the full width on purpose, so only Activ between them counts.
    """
    if isinstance(cell, str):
        if not layout.has_cell(cell):
            raise RowRuleError(f"cell {cell} not found in the layout")
        cell = layout.cell(cell)
    dbu = layout.dbu
    boundary = layer_region(layout, cell, tech.PR_BOUNDARY)
    if boundary.is_empty():
        raise RowRuleError(f"cell {cell.name} has no prBoundary on {tech.PR_BOUNDARY}")
    box = boundary.bbox()
    half_tie = to_dbu(tech.TIE_HEIGHT, dbu) // 2
    band = db.Region(db.Box(-FAR, box.bottom + half_tie, FAR, box.top - half_tie))
    devices = layer_region(layout, cell, tech.ACTIV) & band
    if devices.is_empty():
        raise RowRuleError(f"cell {cell.name} has no device Activ between its ties")
    extent = devices.bbox()
    return min(extent.left - box.left, box.right - extent.right) * dbu
