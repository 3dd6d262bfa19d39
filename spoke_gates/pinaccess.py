# Pin access from Metal2

import math
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from functools import lru_cache

import klayout.db as db

from spoke_gates import rowrules, tech

POWER_NAMES = ("VDD", "VSS")


class PinAccessError(RuntimeError):
    pass


def units(value, dbu):
    """Length in um as whole database units, refused off the manufacturing grid."""
    step = Decimal(repr(float(dbu)))
    grid = Decimal(repr(tech.GRID))
    length = Decimal(repr(float(value)))
    if step <= 0 or grid % step:
        raise PinAccessError(f"database unit {dbu} um does not divide the {tech.GRID} um grid")
    if length % grid:
        raise PinAccessError(f"{value} um is off the {tech.GRID} um grid")
    return int(length / step)


@dataclass(frozen=True)
class Rules:
    vias: dict
    metal2_space: int
    via1_space: int
    pitch_x: int
    pitch_y: int


@lru_cache(maxsize=None)
def rules(dbu):
    """Via rectangles centred on the origin and the spacing limits, in database units."""
    def centred(half):
        half_x, half_y = (units(value, dbu) for value in half)
        return db.Box(-half_x, -half_y, half_x, half_y)

    vias = {name: {layer: centred(half) for layer, half in layers.items()}
            for name, layers in tech.VIA1_SINGLE_CUT.items()}
    return Rules(vias, units(tech.M2_B, dbu), units(tech.V1_B, dbu),
                 units(tech.PIN_GRID_X, dbu), units(tech.PIN_GRID_Y, dbu))


@dataclass
class Fault:
    layer: str
    box: db.Box
    squared: Fraction
    limit: int

    @property
    def distance(self):
        return math.sqrt(self.squared)

    @property
    def shortfall(self):
        if self.layer == "Metal1":
            return self.distance
        return self.limit - self.distance


@dataclass
class Trial:
    via: str
    faults: list

    @property
    def fits(self):
        return not self.faults


@dataclass
class Access:
    pin: str
    point: db.Point
    on_grid: bool
    trials: list

    @property
    def fits(self):
        return [trial.via for trial in self.trials if trial.fits]

    def best(self):
        order = list(tech.VIA1_SINGLE_CUT)
        return min(self.trials, key=lambda trial: (len(trial.faults), sum(fault.shortfall for fault in trial.faults),
                                                   order.index(trial.via)))


@dataclass
class Survey:
    cell: str
    dbu: float
    pin_count: int
    unlabelled: list
    crowded: list
    stray: list
    accesses: list


def shapes(layout, cell, spec, merged=False):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return list(region.each_merged() if merged else region.each())


def point_to_box(point, box):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return dx * dx + dy * dy


def point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    if length == 0:
        return px * px + py * py
    t = min(max(Fraction(px * dx + py * dy, length), 0), 1)
    ex, ey = px - t * dx, py - t * dy
    return ex * ex + ey * ey


def gap_squared(box, polygon):
    """Squared Euclidean distance in database units from a box to a polygon, 0 when they touch or overlap."""
    if polygon.touches(box):
        return Fraction(0)

    # Two disjoint convex pieces are nearest at a vertex of one of them, and each polygon edge is one piece.
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    least = None
    for edge in polygon.each_edge():
        for value in [point_to_box(edge.p1, box), point_to_box(edge.p2, box)] + \
                     [point_to_edge(corner, edge) for corner in corners]:
            if least is None or value < least:
                least = value
    return Fraction(least)


def nearest_fault(layer, box, polygons, limit):
    """The nearest polygon closer than limit to box, or None."""
    close = []
    for polygon in polygons:
        squared = gap_squared(box, polygon)
        if squared < limit * limit:
            edge = polygon.bbox()
            close.append((squared, edge.left, edge.bottom, edge.right, edge.top, edge))
    if not close:
        return None
    squared, *_, edge = min(close, key=lambda item: item[:5])
    return Fault(layer, edge, squared, limit)


def metal1_fault(box, pin):
    outside = db.Region(box) - db.Region(pin)
    if outside.is_empty():
        return None
    depth = max(min(piece.bbox().width(), piece.bbox().height()) for piece in outside.each_merged())
    return Fault("Metal1", outside.bbox(), Fraction(depth * depth), 0)


def try_vias(point, pin, metal2, cuts, limits):
    trials = []
    for name, layers in limits.vias.items():
        faults = [
            metal1_fault(layers["Metal1"].moved(point.x, point.y), pin),
            nearest_fault("Metal2", layers["Metal2"].moved(point.x, point.y), metal2, limits.metal2_space),
            nearest_fault("Via1", layers["Via1"].moved(point.x, point.y), cuts, limits.via1_space),
        ]
        trials.append(Trial(name, [fault for fault in faults if fault is not None]))
    return trials


def find_cell(layout, cell):
    if isinstance(cell, str):
        if not layout.has_cell(cell):
            raise PinAccessError(f"cell {cell} not found in the layout")
        return layout.cell(cell)
    return cell


def survey(layout, cell):
    """Every pin shape with its labels, and the Via1 trials at each signal label."""
    cell = find_cell(layout, cell)
    limits = rules(layout.dbu)
    pins = shapes(layout, cell, tech.METAL1_PIN, merged=True)
    metal2 = shapes(layout, cell, tech.METAL2) + shapes(layout, cell, tech.METAL2_PIN)
    cuts = shapes(layout, cell, tech.VIA1)
    labels = rowrules.layer_texts(layout, cell, tech.METAL1_LABEL)

    # match labels to pin shapes
    placed = set()
    unlabelled, crowded, accesses = [], [], []
    for pin in pins:
        held = [index for index, text in enumerate(labels) if pin.inside(text.position())]
        placed.update(held)
        if not held:
            unlabelled.append(pin.bbox())
        elif len(held) > 1:
            crowded.append((pin.bbox(), sorted(labels[index].string for index in held)))

        # try each via at the signal labels
        for index in held:
            text = labels[index]
            if text.string in POWER_NAMES:
                continue
            point = text.position()
            on_grid = point.x % limits.pitch_x == 0 and point.y % limits.pitch_y == 0
            trials = try_vias(point, pin, metal2, cuts, limits)
            accesses.append(Access(text.string, point, on_grid, trials))
    stray = [(text.string, text.position()) for index, text in enumerate(labels) if index not in placed]
    return Survey(cell.name, layout.dbu, len(pins), unlabelled, crowded, stray, accesses)


def access(layout, cell):
    """Access point and Via1 trials of every signal pin, in label order."""
    return survey(layout, cell).accesses


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point_text(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def fault_text(fault, dbu):
    shape = box_text(fault.box, dbu)
    distance = f"{fault.distance * dbu:.4f} um"
    if fault.layer == "Metal1":
        return f"its Metal1 leaves the pin shape by {distance} at {shape}"
    rule, what = ("M2.b", "Metal2") if fault.layer == "Metal2" else ("V1.b", "cut")
    limit = f"{rule} {fault.limit * dbu:.4f} um"
    if fault.squared == 0:
        return f"its {what} touches or overlaps {fault.layer} {shape} (needs {limit})"
    return f"its {what} is {distance} from {fault.layer} {shape}, less than {limit}"


def describe(entry, dbu):
    """One line for a pin: access point, fitting vias, and the faults of the best via when none fits."""
    where = f"pin {entry.pin} at {point_text(entry.point, dbu)}"
    if entry.fits:
        return f"{where} takes {', '.join(entry.fits)}"
    best = entry.best()
    reasons = " and ".join(fault_text(fault, dbu) for fault in best.faults)
    return f"{where} takes no single-cut Via1, best {best.via}: {reasons}"


def violations(layout, cell, names=None):
    """Plain-text faults of the signal pins, empty when every pin takes a legal Via1 at its label."""
    found = survey(layout, cell)
    dbu = found.dbu
    lines = []
    if found.pin_count == 0:
        lines.append(f"{found.cell}: holds no Metal1 pin shape on {tech.METAL1_PIN}")
    for box in found.unlabelled:
        lines.append(f"{found.cell}: pin shape at {box_text(box, dbu)} carries no label")
    for box, held in found.crowded:
        lines.append(f"{found.cell}: pin shape at {box_text(box, dbu)} carries {len(held)} labels ({', '.join(held)})")
    for name, point in found.stray:
        lines.append(f"{found.cell}: label {name} at {point_text(point, dbu)} lies on no pin shape")

    # report missing named pins
    present = {entry.pin for entry in found.accesses}
    for name in names or ():
        if name not in present:
            lines.append(f"{found.cell}: pin {name} is missing, no pin shape carries its label")

    # check grid and vias
    for entry in found.accesses:
        if not entry.on_grid:
            lines.append(f"{found.cell}: pin {entry.pin} label at {point_text(entry.point, dbu)} is off the "
                         f"{tech.PIN_GRID_X} um by {tech.PIN_GRID_Y} um pin grid")
        if not entry.fits:
            lines.append(f"{found.cell}: {describe(entry, dbu)}")
    return lines
