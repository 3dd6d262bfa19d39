# Gate plans

from dataclasses import dataclass, field, replace

from spoke_gates import tech
from spoke_gates.primitives import ParameterError

# Device size classes, NMOS and PMOS width in um at drive 1
SIZES = {
    "stack": (0.74, 1.12),
    "split": (0.42, 0.56),
    "stack3": (0.74, 1.00),
    "keeper": (0.42, 0.42),
    "output": (0.74, 1.12),
    "feedback": (0.42, 0.42),
}

# Classes that scale with the drive; the keeper stays at minimum width.
SCALED = ("output", "feedback")

ROWS = ("nmos", "pmos")
ROW_PREFIX = {"nmos": "n", "pmos": "p"}
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
SUPPLIES = ("VSS", "VDD")
RAIL_TERMINALS = {"vss": "VSS", "vdd": "VDD"}

# A strip ends here and the next one starts after Activ space.
BREAK = "|"


@dataclass(frozen=True)
class Device:
    """A transistor between two diffusion nets; width in nm once composed, else from its size class."""
    left: str
    gate: str
    right: str
    size: str = "stack"
    width: int = None

    def mirrored(self):
        return replace(self, left=self.right, right=self.left)


@dataclass(frozen=True)
class Track:
    y: float


@dataclass(frozen=True)
class Pad:
    y: float
    shift: float = 0.0


@dataclass(frozen=True)
class Crossing:
    """A join of a region that no Metal1 track reaches (remote), made past the other tracks.

    To a region in the other row it runs straight up or down in Metal2, and to a region of its own
    row along the row in Metal2. To a gate pad it runs up or down in Metal2 to the pad's height, or
    to `height` with a Metal1 stub to the pad, and across in Metal2. To a rail ("vss" or "vdd") it
    runs straight in Metal1 through room that the plan leaves free in the other row.
    """
    net: str
    remote: str
    to: str
    height: float = None


@dataclass(frozen=True)
class Pin:
    """Access point on grid row `row`, at the grid column nearest the anchor terminal moved by `step`
    grid columns (negative to the left)."""
    anchor: str
    row: int
    via: str = "Via1_XX"
    step: int = 0


@dataclass(frozen=True)
class Bar:
    """GatPoly joining the gates of two columns at height y, for the fingers of one device."""
    first: int
    last: int
    y: float


@dataclass(frozen=True)
class Plan:
    name: str
    columns: tuple
    nmos: tuple
    pmos: tuple
    tracks: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    lengths: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    crossings: tuple = ()
    pins: dict = field(default_factory=dict)
    bars: tuple = ()


# Sutherland TH22
#
# NMOS, left to right: HOLD1 pair (A, B) sharing VSS, keeper (Q), set stack
# (A over B). The PMOS row mirrors it with HOLD0 and the reset stack. The
# output fragment follows on the shared supply region. QB reaches the PMOS
# row on Metal2, because A, B and Q all cross its drain column on Metal1. B
# takes its pin above its second gate, where a Via1 of either direction keeps
# M2.b from that Metal2 strap.
TH22_SU = Plan(
    name="Sutherland TH22",
    columns=("A", "B", "Q", "A", "B"),
    nmos=(
        Device("keep_n", "A", "VSS", "keeper"),
        Device("VSS", "B", "keep_n", "keeper"),
        Device("keep_n", "Q", "QB", "keeper"),
        Device("QB", "A", "set1", "stack"),
        Device("set1", "B", "VSS", "stack"),
    ),
    pmos=(
        Device("keep_p", "A", "VDD", "keeper"),
        Device("VDD", "B", "keep_p", "keeper"),
        Device("keep_p", "Q", "QB", "keeper"),
        Device("QB", "A", "reset1", "stack"),
        Device("reset1", "B", "VDD", "stack"),
    ),
    tracks={
        "keep_n": Track(1.02),
        "Q": Track(1.36),
        "A": Track(1.70),
        "B": Track(2.10),
        "QB": Track(2.52),
        "keep_p": Track(2.76),
    },
    pads={2: Pad(1.36, shift=-0.05), 4: Pad(1.75)},
    contacts={"p5": 1},
    crossings=(Crossing("QB", "n3", "p3"),),
    pins={"A": Pin("c1", 4), "B": Pin("c4", 5)},
)

# van Berkel TH22
#
# Two set stacks (A over B, and B over A) and two reset stacks both switch and
# hold QB, and the minimum feedback pair gated by Q joins their middle nodes.
# Each stack is about half as wide as the Sutherland stack. The feedback device sits
# in a strip of its own between the stacks, so that the two middle nets each
# join two neighbouring regions on the lowest track of their row. QB has a
# region on each side of that strip in both rows, because every Metal1 track
# passes over it. Its two drain columns rise in Metal2, join along the NMOS row,
# and only the right one turns to the output stage's gate (column 5) at the pad
# height. The A track then has Metal2 only right of the Q column, and A takes
# its pin above that column.
TH22_VB = Plan(
    name="van Berkel TH22",
    columns=("B", "A", "Q", "B", "A"),
    nmos=(
        Device("VSS", "B", "set_a", "split"),
        Device("set_a", "A", "QB", "split"),
        BREAK,
        Device("set_a", "Q", "set_b", "keeper"),
        BREAK,
        Device("QB", "B", "set_b", "split"),
        Device("set_b", "A", "VSS", "split"),
    ),
    pmos=(
        Device("VDD", "B", "reset_a", "split"),
        Device("reset_a", "A", "QB", "split"),
        BREAK,
        Device("reset_a", "Q", "reset_b", "keeper"),
        BREAK,
        Device("QB", "B", "reset_b", "split"),
        Device("reset_b", "A", "VDD", "split"),
    ),
    tracks={
        "set_a": Track(1.02),
        "set_b": Track(1.02),
        "A": Track(1.70),
        "B": Track(2.05),
        "Q": Track(2.40),
        "reset_a": Track(2.76),
        "reset_b": Track(2.76),
    },
    crossings=(
        Crossing("QB", "p2l", "n2l"),
        Crossing("QB", "p3r", "n3r"),
        Crossing("QB", "n2l", "n3r"),
        Crossing("QB", "n3r", "c5"),
    ),
    pins={"A": Pin("c2", 4), "B": Pin("c0", 5)},
)

# Sutherland TH23
#
# The HOLD1 devices (A, C and B in parallel) share their supply regions under
# the reset stack (A, C and B in series), and the keeper follows. After a break
# the set network A(B+C) + BC shares its columns with HOLD0, the same network
# of PMOS, and ends on the supply region that the output stage takes. The two
# middle nets of those networks join along their rows in Metal2. QB has a
# region in each part and reaches the output stage's gate (column 9) in Metal2
# at 2.60 um, far enough above the B track for B's Via1. The input tracks rise
# from C to A, so that A's first gate climbs to its track past the others. The reset stack is 1.00 um
# wide, so that B's first pad sits on its track below the stack. The Q pin
# takes Q's track above the lone set2 region, where no contact strap is near,
# because the grid column nearest the output drains misses them.
TH23_SU = Plan(
    name="Sutherland TH23",
    columns=("A", "C", "B", "Q", "B", "C", "A", "B", "C"),
    nmos=(
        Device("VSS", "A", "keep_n", "keeper"),
        Device("keep_n", "C", "VSS", "keeper"),
        Device("VSS", "B", "keep_n", "keeper"),
        Device("keep_n", "Q", "QB", "keeper"),
        BREAK,
        Device("set1", "B", "VSS", "stack"),
        Device("VSS", "C", "set1", "stack"),
        Device("set1", "A", "QB", "stack"),
        Device("QB", "B", "set2", "stack"),
        Device("set2", "C", "VSS", "stack"),
    ),
    pmos=(
        Device("VDD", "A", "reset1", "stack3"),
        Device("reset1", "C", "reset2", "stack3"),
        Device("reset2", "B", "QB", "stack3"),
        Device("QB", "Q", "keep_p", "keeper"),
        BREAK,
        Device("hold0_1", "B", "VDD", "keeper"),
        Device("VDD", "C", "hold0_1", "keeper"),
        Device("hold0_1", "A", "keep_p", "keeper"),
        Device("keep_p", "B", "hold0_2", "keeper"),
        Device("hold0_2", "C", "VDD", "keeper"),
    ),
    tracks={
        "keep_n": Track(1.02),
        "Q": Track(1.36),
        "C": Track(1.70),
        "B": Track(2.05),
        "A": Track(2.39),
        "keep_p": Track(2.76),
    },
    pads={0: Pad(1.70)},
    contacts={"p0": 2},
    crossings=(
        Crossing("set1", "n4r", "n6"),
        Crossing("hold0_1", "p4r", "p6"),
        Crossing("QB", "n4l", "c9", height=2.60),
        Crossing("QB", "n7", "c9", height=2.60),
        Crossing("QB", "p3", "c9", height=2.60),
    ),
    pins={"A": Pin("c1", 6), "B": Pin("c7", 5), "C": Pin("c1", 4), "Q": Pin("c7", 3)},
)

# Sutherland TH33
#
# The left part is that of the TH23: the HOLD1 devices (A, C and B in
# parallel) share their supply regions under the reset stack (A, C and B in
# series), and the keeper follows. The set stack (A, C and B in series) then
# continues the NMOS strip from the keeper's QB drain, and the HOLD0 devices
# (A, C and B in parallel) the PMOS strip from keep_p, so neither row breaks,
# and both end on the supply region that the output stage takes. QB reaches
# the output stage's gate (column 7) in Metal2 at 2.60 um from its NMOS and
# PMOS drains. The input tracks rise from C to A, and A's first gate climbs to
# its track past the others, as in the TH23. The set stack is 0.74 um wide
# and the reset stack 1.00 um, as in the TH23. B and C take their pins one
# grid column off the one nearest their gate, because that one meets QB's
# landing at the output gate (B) or the stub of the first A gate (C).
TH33_SU = Plan(
    name="Sutherland TH33",
    columns=("A", "C", "B", "Q", "A", "C", "B"),
    nmos=(
        Device("VSS", "A", "keep_n", "keeper"),
        Device("keep_n", "C", "VSS", "keeper"),
        Device("VSS", "B", "keep_n", "keeper"),
        Device("keep_n", "Q", "QB", "keeper"),
        Device("QB", "A", "set1", "stack"),
        Device("set1", "C", "set2", "stack"),
        Device("set2", "B", "VSS", "stack"),
    ),
    pmos=(
        Device("VDD", "A", "reset1", "stack3"),
        Device("reset1", "C", "reset2", "stack3"),
        Device("reset2", "B", "QB", "stack3"),
        Device("QB", "Q", "keep_p", "keeper"),
        Device("keep_p", "A", "VDD", "keeper"),
        Device("VDD", "C", "keep_p", "keeper"),
        Device("keep_p", "B", "VDD", "keeper"),
    ),
    tracks={
        "keep_n": Track(1.02),
        "Q": Track(1.36),
        "C": Track(1.70),
        "B": Track(2.05),
        "A": Track(2.39),
        "keep_p": Track(2.76),
    },
    pads={0: Pad(1.70), 3: Pad(1.36, shift=-0.05)},
    contacts={"p0": 2},
    crossings=(
        Crossing("QB", "n4", "c7", height=2.60),
        Crossing("QB", "p3", "c7", height=2.60),
    ),
    pins={"A": Pin("c1", 6), "B": Pin("c6", 5, step=-1), "C": Pin("c1", 4, step=1)},
)

# Sutherland TH23 with A of weight 2 (TH23w2)
#
# The set network is A in parallel with B over C, the reset network A, B and C
# in series, HOLD1 A, B and C in parallel, and HOLD0 A in series with B and C
# in parallel. The NMOS strip runs QB, B, set1, C, VSS (set network), A to
# keep_n (HOLD1), the keeper to QB, A to VSS (set network) and B and C of
# HOLD1, and the PMOS strip hold0, B, VDD, C, hold0, A to keep_p (HOLD0), the
# keeper to QB and the reset stack from QB to VDD. This is the only order in
# which neither row breaks and both end on the supply region that the output
# stage takes, and it sets QB's second NMOS drain straight under its PMOS
# drain. QB joins its first NMOS drain along the row in Metal2, rises straight
# to the PMOS drain and reaches the output stage's gate (column 7) in Metal2 at
# 2.60 um. hold0 joins its two regions along the PMOS row in Metal2, which
# keeps the top of the cell's left part free for C's pin. The input tracks
# rise from A to C, and C's second gate climbs to its track from a pad just
# above A's, right of the other input gates, so its stub crosses no track and
# keeps M1.b from the Q track below. The
# VDD region beside it takes one contact, which keeps its strap above the stub
# and clear of QB's landing at the output gate.
TH23W2_SU = Plan(
    name="Sutherland TH23w2",
    columns=("B", "C", "A", "Q", "A", "B", "C"),
    nmos=(
        Device("QB", "B", "set1", "stack"),
        Device("set1", "C", "VSS", "stack"),
        Device("VSS", "A", "keep_n", "keeper"),
        Device("keep_n", "Q", "QB", "keeper"),
        Device("QB", "A", "VSS", "stack"),
        Device("VSS", "B", "keep_n", "keeper"),
        Device("keep_n", "C", "VSS", "keeper"),
    ),
    pmos=(
        Device("hold0", "B", "VDD", "keeper"),
        Device("VDD", "C", "hold0", "keeper"),
        Device("hold0", "A", "keep_p", "keeper"),
        Device("keep_p", "Q", "QB", "keeper"),
        Device("QB", "A", "reset1", "stack3"),
        Device("reset1", "B", "reset2", "stack3"),
        Device("reset2", "C", "VDD", "stack3"),
    ),
    tracks={
        "keep_n": Track(1.02),
        "Q": Track(1.36),
        "A": Track(1.70),
        "B": Track(2.05),
        "C": Track(2.39),
    },
    pads={3: Pad(1.36, shift=-0.05), 6: Pad(1.75)},
    contacts={"p7": 1},
    crossings=(
        Crossing("QB", "n0", "n4"),
        Crossing("QB", "n4", "p4"),
        Crossing("QB", "p4", "c7", height=2.60),
        Crossing("hold0", "p0", "p2"),
    ),
    pins={"A": Pin("c2", 4), "B": Pin("c0", 5, "Via1_YY"), "C": Pin("c1", 6)},
)

# Output stages, placed after the gate's columns

INVERTER = Plan(
    name="inverter",
    columns=("QB",),
    nmos=(Device("VSS", "QB", "Q", "output"),),
    pmos=(Device("VDD", "QB", "Q", "output"),),
    pads={0: Pad(1.75, shift=-0.115)},
    pins={"Q": Pin("n1", 2, "Via1_YY")},
)

# Six-transistor Schmitt trigger with both feedback devices. The series pairs
# follow the gate on its supply regions and end on Q, whose drains are joined
# straight up in Metal1 with every contact. Each feedback device has a column
# to itself with the other row empty, so that its supply region runs straight
# to the far rail in Metal1. The two internal nets pass under Q and that run in
# Metal2. The feedback gate's pad is moved left onto Q's drains, clear of the
# VDD run, and a GatPoly bar takes Q on to the PMOS feedback gate. Q takes its
# pin one grid row above the schmitt_n Metal2.
SCHMITT = Plan(
    name="Schmitt trigger",
    columns=("QB", "QB", "Q", "Q"),
    nmos=(
        Device("VSS", "QB", "schmitt_n", "output"),
        Device("schmitt_n", "QB", "Q", "output"),
        BREAK,
        Device("VDD", "Q", "schmitt_n", "feedback"),
        None,
    ),
    pmos=(
        Device("VDD", "QB", "schmitt_p", "output"),
        Device("schmitt_p", "QB", "Q", "output"),
        None,
        Device("schmitt_p", "Q", "VSS", "feedback"),
    ),
    pads={0: Pad(1.75, shift=-0.115), 2: Pad(1.75, shift=-0.645)},
    bars=(Bar(0, 1, 1.75), Bar(2, 3, 1.75)),
    crossings=(
        Crossing("schmitt_n", "n1", "n3l"),
        Crossing("schmitt_p", "p1", "p3r"),
        Crossing("VDD", "n2r", "vdd"),
        Crossing("VSS", "p4", "vss"),
    ),
    pins={"Q": Pin("n2l", 3, "Via1_YY")},
)

GATE_PLANS = {
    (2, (1, 1), "su"): TH22_SU,
    (2, (1, 1), "vb"): TH22_VB,
    (2, (1, 1, 1), "su"): TH23_SU,
    (3, (1, 1, 1), "su"): TH33_SU,
    (2, (2, 1, 1), "su"): TH23W2_SU,
}

OUTPUT_PLANS = {
    "inverter": INVERTER,
    "schmitt": SCHMITT,
}


# Terminals

def region_terminal(row, gap, side=""):
    return f"{ROW_PREFIX[row]}{gap}{side}"


def column_terminal(column):
    return f"c{column}"


def devices(plan, row):
    """The row's devices by column (None where the row has none) and the gaps at which it breaks."""
    entries = getattr(plan, row)
    slots, breaks = [], set()
    for entry in entries:
        if entry == BREAK:
            breaks.add(len(slots))
        else:
            slots.append(entry)
    return slots, breaks


def regions(plan, row):
    """Diffusion regions of a row as (terminal, gap, side, net), left to right."""
    slots, breaks = devices(plan, row)
    found = []
    count = len(slots)
    for gap in range(count + 1):
        left = slots[gap - 1] if gap > 0 else None
        right = slots[gap] if gap < count else None
        split = gap in breaks or left is None or right is None
        if not split:
            found.append((region_terminal(row, gap), gap, "", left.right))
            continue
        if left is not None:
            found.append((region_terminal(row, gap, "" if right is None and gap == count else "l"), gap, "l",
                          left.right))
        if right is not None:
            found.append((region_terminal(row, gap, "" if left is None and gap == 0 else "r"), gap, "r",
                          right.left))
    return found


def net_places(plan):
    """Every place a net appears: region terminals, gate columns and pins."""
    places = {}
    for row in ROWS:
        for terminal, _, _, net in regions(plan, row):
            places.setdefault(net, []).append(terminal)
    for column, net in enumerate(plan.columns):
        places.setdefault(net, []).append(column_terminal(column))
    return places


def contacted(plan, net):
    """A region is contacted when its net is a supply or appears anywhere else in the cell."""
    return net in SUPPLIES or len(net_places(plan).get(net, ())) > 1 or net in plan.pins


def remotes(plan):
    return {crossing.remote for crossing in plan.crossings}


def barred(plan):
    """Columns whose gate reaches its pad through a GatPoly bar, so they carry no pad of their own."""
    return {bar.last for bar in plan.bars}


def track_terminals(plan, net):
    """Terminals of a net that its Metal1 track joins."""
    skipped = remotes(plan) | {column_terminal(column) for column in barred(plan)}
    return [terminal for terminal in net_places(plan).get(net, ()) if terminal not in skipped]


# Plan check

def check_rows(plan):
    """Refuse rows whose devices do not fit the columns, before the plan is composed or drawn."""
    def fail(message):
        raise ParameterError(f"plan {plan.name}: {message}")

    if not plan.columns:
        fail("it has no gate columns")

    # devices against columns
    for row in ROWS:
        slots, breaks = devices(plan, row)
        for index, device in enumerate(slots):
            if device is None:
                continue
            if index >= len(plan.columns):
                fail(f"{row} device {index} (gate {device.gate}) has no column, "
                     f"the plan has {len(plan.columns)}")
            if device.gate != plan.columns[index]:
                fail(f"{row} device {index} has gate {device.gate}, but column {index} carries "
                     f"{plan.columns[index]}, so gate {device.gate} has no column there")
            if device.size not in SIZES:
                fail(f"{row} device {index} has size {device.size!r}, expected one of {', '.join(SIZES)}")
        if len(slots) < len(plan.columns):
            fail(f"{row} row gives {len(slots)} devices for {len(plan.columns)} columns; "
                 "use None where a row has no device")
        if all(device is None for device in slots):
            fail(f"{row} row holds no device")

        # one net per diffusion region
        for gap in range(1, len(slots)):
            left, right = slots[gap - 1], slots[gap]
            if left is None or right is None or gap in breaks:
                continue
            if left.right != right.left:
                fail(f"{row} diffusion region between columns {gap - 1} and {gap} has two nets, "
                     f"{left.right} and {right.left}")
    return plan


def check_plan(plan):
    """Refuse a plan that the renderer cannot draw, naming the plan and the fault."""
    def fail(message):
        raise ParameterError(f"plan {plan.name}: {message}")

    check_rows(plan)
    places = net_places(plan)
    terminals = {terminal for names in places.values() for terminal in names}
    region_nets = {}
    for row in ROWS:
        for terminal, _, _, net in regions(plan, row):
            region_nets[terminal] = (row, net)

    # crossings
    for crossing in plan.crossings:
        if crossing.remote not in region_nets:
            fail(f"crossing of {crossing.net} must start at a diffusion region, not {crossing.remote}")
        if crossing.height is not None and not crossing.to.startswith("c"):
            fail(f"crossing of {crossing.net} gives a height, which only a crossing to a gate pad takes")
        for end in (crossing.remote, crossing.to):
            if end in RAIL_TERMINALS:
                if RAIL_TERMINALS[end] != crossing.net:
                    fail(f"crossing of {crossing.net} ends on the {RAIL_TERMINALS[end]} rail")
            elif end not in terminals:
                fail(f"crossing of {crossing.net} names terminal {end}, which the plan does not have")
            elif end not in places.get(crossing.net, ()):
                fail(f"crossing of {crossing.net} names terminal {end}, which is not on net {crossing.net}")

    # supplies reach their rails
    for terminal, (row, net) in region_nets.items():
        if net in SUPPLIES and net != SUPPLY[row] and terminal not in remotes(plan):
            fail(f"{net} region {terminal} in the {row} row has no crossing to its rail")

    # tracks
    for net in places:
        if net in SUPPLIES:
            continue
        joined = track_terminals(plan, net)
        if len(joined) > 1 and net not in plan.tracks:
            fail(f"net {net} has no track ({', '.join(joined)} must be joined)")
    for net, track in plan.tracks.items():
        if net not in places:
            fail(f"track for net {net}, which the plan does not use")
        if net in SUPPLIES:
            fail(f"track for supply {net}, which runs on its rail")
        if not isinstance(track, Track):
            fail(f"track of {net} must be a Track, got {track!r}")

    # pads, lengths, contacts and pins
    for column in plan.pads:
        if not 0 <= column < len(plan.columns):
            fail(f"pad for column {column}, which the plan does not have")
    for bar in plan.bars:
        if not 0 <= bar.first < bar.last < len(plan.columns):
            fail(f"bar from column {bar.first} to {bar.last} does not run left to right inside the plan")
        if plan.columns[bar.first] != plan.columns[bar.last]:
            fail(f"bar joins column {bar.first} ({plan.columns[bar.first]}) to column {bar.last} "
                 f"({plan.columns[bar.last]})")
    for gap, length in plan.lengths.items():
        if not 0 <= gap <= len(plan.columns):
            fail(f"length for gap {gap}, which the plan does not have")
        if length <= 0:
            fail(f"length of gap {gap} must be positive, got {length}")
    for terminal, count in plan.contacts.items():
        if terminal not in region_nets:
            fail(f"contact count for {terminal}, which is no diffusion region of the plan")
        if not isinstance(count, int) or count < 1:
            fail(f"contact count for {terminal} must be 1 or more, got {count!r}")
    for net, pin in plan.pins.items():
        if net not in places:
            fail(f"pin {net}, which is no net of the plan")
        if pin.anchor not in terminals:
            fail(f"pin {net} is anchored at {pin.anchor}, which the plan does not have")
        if pin.via not in tech.VIA1_FOOTPRINTS:
            fail(f"pin {net} names via {pin.via!r}, expected one of {', '.join(tech.VIA1_FOOTPRINTS)}")
        if not isinstance(pin.step, int) or isinstance(pin.step, bool):
            fail(f"pin {net} moves by step {pin.step!r}, which is no whole number of grid columns")
    return plan


# Composition of a gate with its output stage

def _rename(terminal, offset, mirror_span=None):
    """Shift a terminal of a fragment copy by offset columns, mirroring it within the copy if asked."""
    if terminal in RAIL_TERMINALS:
        return terminal
    prefix = terminal[0]
    body = terminal[1:]
    side = ""
    if body and body[-1] in "lr":
        body, side = body[:-1], body[-1]
    index = int(body)
    if mirror_span is not None:
        index = mirror_span - index - (1 if prefix == "c" else 0)
        side = {"l": "r", "r": "l"}.get(side, "")
    return f"{prefix}{index + offset}{side}"


def _scaled(device, row, drive):
    base = tech.nm(SIZES[device.size][ROWS.index(row)])
    return replace(device, width=base * (drive if device.size in SCALED else 1))


def fingers(fragment, drive):
    """Copies of the fragment, alternately mirrored, that a drive needs to keep each width in the row."""
    count = 1
    for row, limit in (("nmos", tech.NMOS_MAX_WIDTH), ("pmos", tech.PMOS_MAX_WIDTH)):
        slots, _ = devices(fragment, row)
        for device in slots:
            if device is not None:
                width = _scaled(device, row, drive).width
                count = max(count, -(-width // tech.nm(limit)))
    return count


def compose(gate, fragment, drive=1):
    """Join a gate plan and an output fragment at a drive into one plan for the renderer."""
    if not isinstance(drive, int) or drive < 1:
        raise ParameterError(f"drive must be a whole number of 1 or more, got {drive!r}")
    check_rows(gate)
    check_rows(fragment)
    copies = fingers(fragment, drive)
    span = len(fragment.columns)

    # widths of the gate, then of each finger
    rows = {}
    for row in ROWS:
        slots = [entry if entry == BREAK or entry is None else _scaled(entry, row, 1) for entry in getattr(gate, row)]
        for copy in range(copies):
            mirror = copy % 2 == 1
            part = []
            for entry in getattr(fragment, row):
                if entry is None or entry == BREAK:
                    part.append(entry)
                    continue
                device = _scaled(entry, row, drive)
                device = replace(device, width=device.width // (copies * tech.GRID_NM) * tech.GRID_NM)
                part.append(device.mirrored() if mirror else device)
            if mirror:
                part.reverse()
            previous = next((entry for entry in reversed(slots) if entry != BREAK), None)
            following = next((entry for entry in part if entry != BREAK), None)
            if previous is not None and following is not None and previous.right != following.left:
                slots.append(BREAK)
            slots.extend(part)
        rows[row] = tuple(slots)

    # columns and the fragment's own entries for every copy
    base = len(gate.columns)
    columns = list(gate.columns)
    pads = dict(gate.pads)
    lengths = dict(gate.lengths)
    contacts = dict(gate.contacts)
    crossings = list(gate.crossings)
    pins = dict(gate.pins)
    bars = list(gate.bars)
    for copy in range(copies):
        offset = base + copy * span
        mirror = span if copy % 2 == 1 else None
        names = fragment.columns[::-1] if mirror else fragment.columns
        columns.extend(names)
        for terminal, count in fragment.contacts.items():
            contacts[_rename(terminal, offset, mirror)] = count
        if copy == 0:
            for column, pad in fragment.pads.items():
                pads[offset + column] = pad
            for gap, length in fragment.lengths.items():
                lengths[offset + gap] = length
            for net, pin in fragment.pins.items():
                pins.setdefault(net, replace(pin, anchor=_rename(pin.anchor, offset)))
            for bar in fragment.bars:
                bars.append(replace(bar, first=offset + bar.first, last=offset + bar.last))
        elif fragment.crossings or fragment.bars:
            raise ParameterError(f"the {fragment.name} stage has Metal2 crossings or GatPoly bars, so no plan "
                                 f"draws it in {copies} fingers at drive {drive}")
        for crossing in fragment.crossings:
            crossings.append(replace(crossing, remote=_rename(crossing.remote, offset),
                                     to=_rename(crossing.to, offset)))

    # the fragment's end lengths move to the outer end of the last copy
    if copies > 1:
        for gap, length in fragment.lengths.items():
            if gap == span:
                lengths.pop(base + gap, None)
                lengths[base + copies * span] = length

    # join the gates of the fingers in GatPoly
    for column in range(span):
        net = fragment.columns[column]
        first = base + column
        pad = fragment.pads.get(column)
        for copy in range(1, copies):
            mirror = copy % 2 == 1
            other = base + copy * span + (span - 1 - column if mirror else column)
            between = columns[min(first, other) + 1:max(first, other)]
            if any(name != net for name in between) or pad is None:
                raise ParameterError(f"the {fragment.name} stage cannot join its {net} fingers in GatPoly, "
                                     f"so no plan draws it at drive {drive}")
            bars.append(Bar(min(first, other), max(first, other), pad.y))

    plan = Plan(
        name=f"{gate.name} with {fragment.name} X{drive}",
        columns=tuple(columns),
        nmos=rows["nmos"],
        pmos=rows["pmos"],
        tracks=dict(gate.tracks, **fragment.tracks),
        pads=pads,
        lengths=lengths,
        contacts=contacts,
        crossings=tuple(crossings),
        pins=pins,
        bars=tuple(bars),
    )
    return check_plan(plan)


def plan_for(threshold, weights, topology, output, drive):
    """The composed plan of a parameter set, or None when no plan draws it yet."""
    gate = GATE_PLANS.get((threshold, tuple(weights), topology))
    fragment = OUTPUT_PLANS.get(output)
    if gate is None or fragment is None:
        return None
    return compose(gate, fragment, drive)
