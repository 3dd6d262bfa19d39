# Threshold-gate PCell

import itertools
from dataclasses import dataclass

import klayout.db as db

from spoke_gates import catalog, plans, tech
from spoke_gates.primitives import CONTACT_END, CONTACT_GAP, ParameterError, box, flag_list, pcell_list

TOPOLOGIES = ("su", "vb")
OUTPUTS = ("inverter", "schmitt")
INPUT_NAMES = ("A", "B", "C", "D")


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


def catalogue_cell(threshold, weights, topology, output, drive):
    """Name of the catalogue cell with these gate parameters, or None."""
    wanted = (threshold, parse_weights(weights), topology, output, drive)
    for name, entry in catalog.CELLS.items():
        if (entry["threshold"], parse_weights(entry["weights"]), entry["topology"], entry["output"],
                entry["drive"]) == wanted:
            return name
    return None


def check_gate(threshold, weights, topology, output, drive):
    """Return the plan of a parameter set, refused before any cell exists because KLayout turns a
    PCell error into an empty cell."""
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
    plan = plans.plan_for(threshold, weights, topology, output, drive)
    named = f"threshold {threshold}, weights {weights}, topology {topology}, output {output}, drive {drive}"
    if plan is None:
        raise ParameterError(f"{named} is a valid gate that the PCell does not draw yet, because no gate plan "
                             "covers it")

    # Only catalogue cells go through the drawn checks in CI, and plans composed otherwise
    # (van Berkel or TH23 with the Schmitt stage, TH23 at X2) have drawn with DRC errors.
    if catalogue_cell(threshold, weights, topology, output, drive) is None:
        raise ParameterError(f"{named} is a valid gate that the PCell does not draw yet, because no catalogue "
                             "cell takes it through the drawn checks")
    return plan


# Every length below is in nm.
nm = tech.nm
GAT_A = nm(tech.GAT_A)
GAT_B = nm(tech.GAT_B)
GAT_C = nm(tech.GAT_C)
GAT_D = nm(tech.GAT_D)
ACT_C = nm(tech.ACT_C)
SITE = nm(tech.SITE_WIDTH)
ROW_HEIGHT = nm(tech.ROW_HEIGHT)
NMOS_GATE_BOTTOM = nm(tech.NMOS_GATE_BOTTOM)
PMOS_TOP_LIMIT = nm(tech.PMOS_TOP_LIMIT)
METAL1_AREA = round(tech.M1_D * 1000 * 1000)                 # 90000 nm2

# Fixed lengths of the strips
PLAIN_END = ACT_C                                              # 230
EDGE_CLEARANCE = nm(tech.ACT_B) // 2                           # 105

# Half sizes of the drawn pieces
HALF_CONTACT = nm(tech.CNT_A) // 2
HALF_PAD = HALF_CONTACT + nm(tech.CNT_D)                       # GatPoly pad over a gate contact
HALF_GATE = GAT_A // 2
HALF_WIRE = nm(tech.M1_A) // 2
M1_C1 = nm(tech.M1_C1)
CONTACT_PITCH = nm(tech.CNT_A) + nm(tech.CNT_B)
CONTACT_INSET = nm(tech.CNT_C) + HALF_CONTACT                  # device edge to first contact centre
HALF_VIA = nm(tech.V1_A) // 2
LANDING_HALF_WIDTH = HALF_VIA + nm(tech.V1_C)
LANDING_LENGTH = tech.grid_ceil(-(-METAL1_AREA // (2 * LANDING_HALF_WIDTH)))
VIA_CAP = HALF_VIA + nm(tech.V1_C1)                            # Metal1 capped past a via
M2_CAP = HALF_VIA + nm(tech.M2_C1)                             # Metal2 capped past a via
M2_SIDE = HALF_VIA + nm(tech.M2_C)                             # Metal2 beside a via
HALF_METAL2 = nm(tech.M2_A) // 2
GATE_OVERLAP = 10                                              # gate column past its pad and ends

# Pads of neighbouring columns keep Gat.b from each other and from the other gate.
PAD_TO_GATE = HALF_PAD + GAT_B - HALF_GATE                     # least gap beside an unshifted pad
PAD_TO_PAD = 2 * HALF_PAD + GAT_B - GAT_A                      # least gap between pads side by side


@dataclass
class Region:
    terminal: str
    row: str
    gap: int
    side: str
    net: str
    contacted: bool
    x: int = 0
    contacts: tuple = ()


@dataclass
class Arrangement:
    """A plan placed in the cell, every length in nm."""
    plan: object
    width: int
    rule_width: int
    gaps: list
    column_x: list
    regions: dict
    strips: dict


def device_width(device, row):
    if device.width is not None:
        return device.width
    return nm(plans.SIZES[device.size][plans.ROWS.index(row)])


def shift_of(pad):
    return nm(pad.shift) if pad is not None else 0


def _gap_need(plan, gap, row_regions, slots):
    """Least length of one gap, from its regions, its jogs and the pads beside it."""
    count = len(plan.columns)
    need = 0
    for row in plans.ROWS:
        here = [region for region in row_regions[row] if region.gap == gap]
        devices, _ = slots[row]
        if not here:
            continue
        if gap in (0, count):
            region = here[0]
            need = max(need, CONTACT_END if region.contacted else PLAIN_END)
        elif len(here) == 1 and here[0].side == "":
            region = here[0]
            left, right = devices[gap - 1], devices[gap]
            least = CONTACT_GAP if region.contacted else GAT_B
            if device_width(left, row) != device_width(right, row):
                least = max(least, ACT_C + GAT_D)
            need = max(need, least)
        else:
            ends = [CONTACT_END if region.contacted else PLAIN_END for region in here]
            need = max(need, sum(ends) + (nm(tech.ACT_B) if len(here) == 2 else 0))

    # pads beside the gap, where the column has one
    padless = plans.barred(plan)
    if 0 < gap < count:
        left = None if gap - 1 in padless else (pad_y(plan, gap - 1), shift_of(plan.pads.get(gap - 1)))
        right = None if gap in padless else (pad_y(plan, gap), shift_of(plan.pads.get(gap)))
        if left is not None:
            need = max(need, PAD_TO_GATE + left[1])
        if right is not None:
            need = max(need, PAD_TO_GATE - right[1])
        if left is not None and right is not None and abs(left[0] - right[0]) < 2 * HALF_PAD + GAT_B:
            need = max(need, PAD_TO_PAD + left[1] - right[1])
    return max(need, nm(plan.lengths.get(gap, 0)))


def pad_y(plan, column):
    """Height in nm of a column's gate contact."""
    pad = plan.pads.get(column)
    if pad is not None:
        return nm(pad.y)
    track = plan.tracks.get(plan.columns[column])
    if track is None:
        raise ParameterError(f"plan {plan.name}: column {column} ({plan.columns[column]}) has neither a pad "
                             "nor a track to place its gate contact on")
    return nm(track.y)


def contact_count(width):
    return (width - 2 * nm(tech.CNT_C) - nm(tech.CNT_A)) // CONTACT_PITCH + 1


def arrange(plan):
    """Place the columns and regions of a checked plan in the cell."""
    slots = {row: plans.devices(plan, row) for row in plans.ROWS}
    row_regions = {}
    for row in plans.ROWS:
        row_regions[row] = [Region(terminal, row, gap, side, net, plans.contacted(plan, net))
                            for terminal, gap, side, net in plans.regions(plan, row)]

    # gap lengths and the cell width
    count = len(plan.columns)
    gaps = [_gap_need(plan, gap, row_regions, slots) for gap in range(count + 1)]
    strip_length = sum(gaps) + count * GAT_A
    rule_width = strip_length + 2 * EDGE_CLEARANCE
    width = -(-rule_width // SITE) * SITE
    start = tech.halve(width - strip_length)

    # column edges
    column_x = []
    position = start + gaps[0]
    for gap in range(1, count + 1):
        column_x.append(position)
        position += GAT_A + gaps[gap]

    def gate_left(column):
        return column_x[column]

    def gate_right(column):
        return column_x[column] + GAT_A

    # strips: runs of devices with no break, each with its end lengths
    strips = {}
    for row in plans.ROWS:
        devices, breaks = slots[row]
        runs, current = [], []
        for column, device in enumerate(devices):
            if device is None or (column in breaks and current):
                if current:
                    runs.append(current)
                current = []
            if device is not None:
                current.append(column)
        if current:
            runs.append(current)
        strips[row] = []
        by_gap = {(region.gap, region.side): region for region in row_regions[row]}
        for run in runs:
            first, last = run[0], run[-1]
            left_region = by_gap.get((first, "")) or by_gap[(first, "r")]
            right_region = by_gap.get((last + 1, "")) or by_gap[(last + 1, "l")]
            left_end = gaps[0] if first == 0 else (CONTACT_END if left_region.contacted else PLAIN_END)
            right_end = gaps[count] if last == count - 1 else (CONTACT_END if right_region.contacted else PLAIN_END)
            lengths = [left_end] + [gaps[column] for column in run[1:]] + [right_end]
            flags = [left_region.contacted]
            flags += [by_gap[(column, "")].contacted for column in run[1:]]
            flags += [right_region.contacted]
            widths = [device_width(devices[column], row) for column in run]
            jogs = []
            for index in range(len(run) - 1):
                left, right = widths[index], widths[index + 1]
                gap = lengths[index + 1]
                if left > right:
                    jogs.append(ACT_C)
                elif right > left:
                    jogs.append(gap - ACT_C)
                else:
                    jogs.append(None)
            strips[row].append({"columns": run, "x": gate_left(first) - left_end,
                                "gaps": lengths, "contacted": flags, "widths": widths, "jogs": jogs})

            # contact places, far from the gate at a strip end
            regions_here = [left_region] + [by_gap[(column, "")] for column in run[1:]] + [right_region]
            for index, region in enumerate(regions_here):
                if not region.contacted:
                    continue
                if index == 0:
                    region.x = gate_left(first) - left_end + CONTACT_INSET
                elif index == len(regions_here) - 1:
                    region.x = gate_right(last) + right_end - CONTACT_INSET
                else:
                    before = gate_right(run[index - 1])
                    region.x = before + tech.halve(gate_left(run[index]) - before)
                neighbours = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
                number = plan.contacts.get(region.terminal, contact_count(min(neighbours)))
                if number > contact_count(min(neighbours)):
                    raise ParameterError(f"plan {plan.name}: {number} contacts do not fit region "
                                         f"{region.terminal}, {tech.um_text(min(neighbours))} um wide")
                if row == "nmos":
                    ys = [NMOS_GATE_BOTTOM + CONTACT_INSET + k * CONTACT_PITCH for k in range(number)]
                else:
                    ys = [PMOS_TOP_LIMIT - CONTACT_INSET - k * CONTACT_PITCH for k in range(number)]
                region.contacts = tuple(ys)

    regions = {region.terminal: region for row in plans.ROWS for region in row_regions[row]}
    return Arrangement(plan, width, rule_width, gaps, column_x, regions, strips)


def stack_parameters(arrangement):
    """MosStack parameters and origin of every strip, by row."""
    placed = []
    for row in plans.ROWS:
        for strip in arrangement.strips[row]:
            device = tech.NMOS if row == "nmos" else tech.PMOS
            params = {"device": device, "widths": pcell_list(strip["widths"]), "gaps": pcell_list(strip["gaps"]),
                      "contacted": flag_list(strip["contacted"]),
                      "jogs": pcell_list(strip["jogs"]), "align": "bottom" if row == "nmos" else "top"}
            origin = (strip["x"], NMOS_GATE_BOTTOM if row == "nmos" else PMOS_TOP_LIMIT)
            placed.append((row, params, origin))
    return placed


# Drawing

def _place(cell, name, params, x, y):
    variant = cell.layout().create_cell(name, params)
    if variant is None:
        raise ParameterError(f"primitive {name} is not registered in this layout")
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(x, y)))


def _terminal_x(arrangement, terminal):
    if terminal.startswith("c"):
        column = int(terminal[1:])
        return arrangement.column_x[column] + HALF_GATE + shift_of(arrangement.plan.pads.get(column))
    return arrangement.regions[terminal].x


def _inner_contact(region):
    return max(region.contacts) if region.row == "nmos" else min(region.contacts)


def _region_landing(wire, net, region, x):
    """Draw the Metal1 under a via on a region and return the via height.

    The via sits at the strap's end nearest the rail, capped within the strap where it is tall
    enough. A one-contact strap is too short for that, so its landing is capped sideways and
    widened to the Metal1 area instead, and a track can still pass just past the strap.
    """
    bottom = min(region.contacts) - HALF_CONTACT - M1_C1
    top = max(region.contacts) + HALF_CONTACT + M1_C1
    if top - bottom >= 2 * VIA_CAP:
        y = bottom + VIA_CAP if region.row == "nmos" else top - VIA_CAP
        wire(net, x - LANDING_HALF_WIDTH, y - VIA_CAP, x + LANDING_HALF_WIDTH, y + VIA_CAP)
        return y
    half = max(VIA_CAP, tech.grid_ceil(-(-METAL1_AREA // (2 * (top - bottom)))))
    wire(net, x - half, bottom, x + half, top)
    return _outer_contact(region)


def _outer_contact(region):
    return min(region.contacts) if region.row == "nmos" else max(region.contacts)


def access_point(arrangement, pin):
    """A pin's access point in nm: the grid column nearest its anchor, moved by its step."""
    pitch = nm(tech.PIN_GRID_X)
    x = tech.nearest(_terminal_x(arrangement, pin.anchor), pitch) + pin.step * pitch
    return x, pin.row * nm(tech.PIN_GRID_Y)


def render(cell, plan):
    """Draw a checked plan into cell from the library's primitives."""
    arrangement = arrange(plan)
    width = arrangement.width
    metal = {}

    def wire(net, left, bottom, right, top):
        metal.setdefault(net, []).append((left, bottom, right, top))

    # Metal1 joined to the rest of its net only through Metal2 carries no pin purpose
    def island(net, left, bottom, right, top):
        box(cell, tech.METAL1, left, bottom, right, top)

    # frame, wells and ties
    nwell_overhang = nm(tech.NWELL_OVERHANG)
    psd_overhang = nm(tech.PSD_OVERHANG)
    box(cell, tech.PR_BOUNDARY, 0, 0, width, ROW_HEIGHT)
    box(cell, tech.NWELL, -nwell_overhang, nm(tech.NWELL_BOTTOM), width + nwell_overhang, nm(tech.NWELL_TOP))
    box(cell, tech.PSD, -psd_overhang, nm(tech.PSD_PMOS_BOTTOM), width + psd_overhang, nm(tech.PSD_PMOS_TOP))
    _place(cell, "Tie", {"width": width / 1000, "kind": "substrate"}, 0, 0)
    _place(cell, "Tie", {"width": width / 1000, "kind": "well"}, 0, 0)

    # device strips
    for row, params, (x, y) in stack_parameters(arrangement):
        _place(cell, "MosStack", params, x, y)

    # gate columns joined through the band, with their pads
    padless = plans.barred(plan)
    for column in range(len(plan.columns)):
        left = arrangement.column_x[column]
        spans = []
        for row in plans.ROWS:
            device = plans.devices(plan, row)[0][column]
            if device is None:
                continue
            if row == "nmos":
                spans.append(NMOS_GATE_BOTTOM + device_width(device, row) + GAT_C)
            else:
                spans.append(PMOS_TOP_LIMIT - device_width(device, row) - GAT_C)
        if column in padless:
            y = next(nm(bar.y) for bar in plan.bars if bar.last == column)
        else:
            y = pad_y(plan, column)
        bottom = min(spans + [y - HALF_PAD]) - GATE_OVERLAP
        top = max(spans + [y + HALF_PAD]) + GATE_OVERLAP
        box(cell, tech.GATPOLY, left, bottom, left + GAT_A, top)
        if column in padless:
            continue
        x = _terminal_x(arrangement, f"c{column}")
        box(cell, tech.GATPOLY, min(left, x - HALF_PAD), y - HALF_PAD, max(left + GAT_A, x + HALF_PAD),
            y + HALF_PAD)
        box(cell, tech.CONT, x - HALF_CONTACT, y - HALF_CONTACT, x + HALF_CONTACT, y + HALF_CONTACT)
    for bar in plan.bars:
        box(cell, tech.GATPOLY, arrangement.column_x[bar.first], nm(bar.y) - HALF_PAD,
            arrangement.column_x[bar.last] + GAT_A, nm(bar.y) + HALF_PAD)

    # diffusion contacts, and straps to the rails
    for region in arrangement.regions.values():
        if not region.contacted:
            continue
        _place(cell, "ContactRow", {"count": len(region.contacts), "direction": "vertical"},
               region.x - HALF_CONTACT, min(region.contacts) - HALF_CONTACT)
        strap_bottom = min(region.contacts) - HALF_CONTACT - M1_C1
        strap_top = max(region.contacts) + HALF_CONTACT + M1_C1
        joined = region.net in plans.SUPPLIES or region.terminal in plans.track_terminals(plan, region.net)
        (wire if joined else island)(region.net, region.x - HALF_WIRE, strap_bottom, region.x + HALF_WIRE,
                                     strap_top)
        if region.net == plans.SUPPLY[region.row]:
            rail = 0 if region.row == "nmos" else ROW_HEIGHT
            wire(region.net, region.x - HALF_WIRE, min(rail, strap_bottom), region.x + HALF_WIRE,
                 max(rail, strap_top))

    # Metal1 tracks and what they join
    for net, track in plan.tracks.items():
        ty = nm(track.y)
        extents = []
        for terminal in plans.track_terminals(plan, net):
            x = _terminal_x(arrangement, terminal)
            if terminal.startswith("c"):
                py = pad_y(plan, int(terminal[1:]))
                if py == ty:
                    extents += [x - HALF_CONTACT - M1_C1, x + HALF_CONTACT + M1_C1]
                else:
                    reach = HALF_CONTACT + M1_C1
                    wire(net, x - HALF_WIRE, min(py - reach, ty - HALF_WIRE), x + HALF_WIRE,
                         max(py + reach, ty + HALF_WIRE))
                    extents += [x - HALF_WIRE, x + HALF_WIRE]
                continue
            region = arrangement.regions[terminal]
            inner = _inner_contact(region)
            wire(net, x - HALF_WIRE, min(inner, ty - HALF_WIRE), x + HALF_WIRE, max(inner, ty + HALF_WIRE))
            extents += [x - HALF_WIRE, x + HALF_WIRE]
        if extents and max(extents) - min(extents) > 2 * HALF_WIRE:
            wire(net, min(extents), ty - HALF_WIRE, max(extents), ty + HALF_WIRE)

    # Metal2 crossings
    vias = set()
    metal2 = []
    for crossing in plan.crossings:
        region = arrangement.regions[crossing.remote]
        x = region.x
        end = crossing.to

        # Metal1 straight to the rail, through room left free in the other row, because a via on
        # the rail line would meet the vias of cells placed above or below at other offsets
        if end in plans.RAIL_TERMINALS:
            rail = 0 if end == "vss" else ROW_HEIGHT
            wire(crossing.net, x - HALF_WIRE, min([rail, *region.contacts]), x + HALF_WIRE,
                 max([rail, *region.contacts]))
            continue

        start = _region_landing(island, crossing.net, region, x)
        vias.add((x, start))

        # Metal2 along the row between two regions of one net
        if end in arrangement.regions and arrangement.regions[end].row == region.row:
            target = arrangement.regions[end]
            y = _region_landing(island, crossing.net, target, target.x)
            vias.add((target.x, y))
            metal2.append((min(x, target.x) - M2_CAP, min(y, start) - M2_SIDE, max(x, target.x) + M2_CAP,
                           max(y, start) + M2_SIDE))
            continue

        # Metal2 up or down from the region, capped past the via at the far end
        cap = M2_CAP
        if end.startswith("c"):
            column = int(end[1:])
            pad = pad_y(plan, column)
            y = pad if crossing.height is None else nm(crossing.height)
            pad_x = _terminal_x(arrangement, end)
            cap = M2_SIDE
            vias.add((pad_x, y))

            # landing from the pad's contact to the via, at least the Metal1 area
            low = min(pad - HALF_CONTACT - M1_C1, y - VIA_CAP)
            high = max(pad + HALF_CONTACT + M1_C1, y + VIA_CAP)
            grow = max(0, LANDING_LENGTH - (high - low))
            low -= tech.halve(grow)
            high += grow - tech.halve(grow)
            wire(crossing.net, pad_x - LANDING_HALF_WIDTH, low, pad_x + LANDING_HALF_WIDTH, high)

            # across to the pad at the via's height
            if pad_x > x:
                metal2.append((x - HALF_METAL2, y - M2_SIDE, pad_x + M2_CAP, y + M2_SIDE))
            else:
                metal2.append((pad_x - M2_CAP, y - M2_SIDE, x + HALF_METAL2, y + M2_SIDE))
        else:
            target = arrangement.regions[end]
            if target.x != x:
                raise ParameterError(f"plan {plan.name}: the crossing of {crossing.net} from {crossing.remote} "
                                     f"to {end} does not run straight up one region")
            joined = end in plans.track_terminals(plan, crossing.net) and crossing.net in plan.tracks
            y = _region_landing(wire if joined else island, crossing.net, target, x)
            vias.add((x, y))
        if y < start:
            metal2.append((x - HALF_METAL2, y - cap, x + HALF_METAL2, start + M2_CAP))
        else:
            metal2.append((x - HALF_METAL2, start - M2_CAP, x + HALF_METAL2, y + cap))
    for x, y in sorted(vias):
        box(cell, tech.VIA1, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)
    for shape in metal2:
        box(cell, tech.METAL2, *shape)

    # pin access pads on the routing grid
    labels = {}
    for net, pin in plan.pins.items():
        x, y = access_point(arrangement, pin)
        half_x, half_y = (nm(half) for half in tech.VIA1_FOOTPRINTS[pin.via])
        wire(net, x - half_x, y - half_y, x + half_x, y + half_y)
        labels[net] = (x, y)

        # reach a region's strap along the grid row when the grid point misses it
        if not pin.anchor.startswith("c"):
            anchor = _terminal_x(arrangement, pin.anchor)
            wire(net, min(x, anchor - HALF_WIRE), y - half_y, max(x, anchor + HALF_WIRE), y + half_y)

    # Metal1, pins and labels
    for net, shapes in metal.items():
        for shape in shapes:
            box(cell, tech.METAL1, *shape)
            if net in plan.pins:
                box(cell, tech.METAL1_PIN, *shape)
    labels["VSS"] = (tech.halve(width), 0)
    labels["VDD"] = (tech.halve(width), ROW_HEIGHT)
    half_rail = nm(tech.RAIL_WIDTH) // 2
    for rail_y in (0, ROW_HEIGHT):
        box(cell, tech.METAL1_PIN, 0, rail_y - half_rail, width, rail_y + half_rail)
    text_layer = cell.layout().layer(*tech.METAL1_LABEL)
    for name, (x, y) in labels.items():
        cell.shapes(text_layer).insert(db.Text(name, db.Trans(x, y)))
    return arrangement
