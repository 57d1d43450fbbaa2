"""Rows of single-gate units in guard-ringed groups, joined by channels and trunks.

Every row has a channel below it for sources and drains (or a passive's first terminal) and one
above it for gates (or the second terminal), and a net that leaves its channel, a ring's net or
a port runs on a Metal3 trunk of its own between the two columns of groups. A tight group, such
as the wells of the input rows, packs its units inside rings at the kit's least spacing and
keeps its channels outside them. The floor is built in passes that hand no data back: x along
the rows, tracks from x alone (`route`), y from the channels' depths (`place`), then `draw`.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from obelta.layout.route import INNER_PAD, RING_WIDTH, Channel, Pin

UNIT_GAP = 1.0      # between the Activ of neighbouring MOS units
RES_PITCH = 1.9     # between neighbouring rppd bodies
CAP_GAP = 1.5       # between the Metal5 plates of neighbouring capacitors
ROW_GAP = 0.8       # between a row's outline and the first track of its channel
RING_MARGIN = 1.0   # between a ring and what it holds
GROUP_GAP = 3.4     # between neighbouring rings: their n-wells, 0.7 past a ring, keep NW.b1's 1.8
TRUNK_PITCH = 0.8
QUIET_PITCH = 2.5   # between a quiet trunk and its neighbours
TRUNK_WIDTH = 0.3
TRUNK_CLEARANCE = 2.0   # between the outermost trunks and the outer edge of a group's ring
GATE_PAD = 0.55     # gate poly drawn past the PCell's Activ end, holding its contact
WELL_EDGE = 0.7     # NWell past an n+ ring (NW.e1: 0.62 around an n+ tie in ThickGateOx)
# tight groups: a unit's Activ to the inner edge of its ring, to the sides, below and above
WELL_ENCLOSURE = 0.62   # NW.c1 and NW.e1: NWell past p+ and n+ Activ in ThickGateOx
SIDE_GAP = 0.21         # Act.b; the PCell's pSD reaches 0.18 out, pSD.d1 wants 0.03
BELOW_GAP = 0.43        # the PCell's pSD reaches 0.4 down, pSD.d1 wants 0.03
ABOVE_GAP = 0.73        # the Metal1 pad of a gate's via stack reaches 0.55 up, M1.b wants 0.18
PACKED_GAP = 0.21       # Act.b
STACKED_GAP = 0.31      # facing pins that both leave on a via stack: M2.b between their 0.4 um Metal2 pads
# between the Activ of the two wells of a row, NW.b1's 1.8 um should their nets differ
WELL_SPLIT = 2 * (SIDE_GAP + RING_WIDTH + WELL_ENCLOSURE) + 1.8
BREAK = 2 * (RING_MARGIN + RING_WIDTH) + GROUP_GAP   # between the units of two rings in one row


@dataclass
class Placed:
    device: object
    x: float
    y: float = 0.0
    flip: bool = False      # a resistor's terminal 1 at its top head


@dataclass
class Row:
    kind: str                        # nmos, pmos, rppd or cmim
    units: list[Placed] = field(default_factory=list)
    below: Channel | None = None
    above: Channel | None = None
    y: float = 0.0                   # the units' bottoms
    straps: list[tuple[Pin, int]] = field(default_factory=list)   # pins on their ring's net, down (-1) or up (+1)
    ends: dict[int, float] = field(default_factory=dict)          # where the straps end: the ring or bar below and above

    @property
    def width(self) -> float:
        return max(unit_right(unit) for unit in self.units)

    def shift(self, dx: float) -> None:
        for unit in self.units:
            unit.x += dx


def mos_width(device) -> float:
    """The Activ width of a single-gate HV unit: two 0.34 um source/drain ends and the gate."""
    return device.l_um + 0.68


def unit_left(unit: Placed) -> float:
    return unit.x - 0.6 if unit.device.kind == "cmim" else unit.x


def unit_right(unit: Placed) -> float:
    d = unit.device
    if d.kind in ("nmos", "pmos"):
        return unit.x + mos_width(d)
    if d.kind == "rppd":
        return unit.x + d.w_um
    return unit.x + d.w_um + 0.6


def unit_bottom(unit: Placed) -> float:
    d = unit.device
    if d.kind in ("nmos", "pmos"):
        return unit.y - 0.2
    if d.kind == "rppd":
        return unit.y - 0.61
    return unit.y - 0.6 - 1.5


def unit_top(unit: Placed) -> float:
    d = unit.device
    if d.kind in ("nmos", "pmos"):
        return unit.y + d.w_um + GATE_PAD
    if d.kind == "rppd":
        return unit.y + d.l_um + 0.61
    return unit.y + d.l_um + 0.6 + 2.6


def make_row(kind: str, devices: list) -> Row:
    """Place the devices left to right, from x = 0, bottoms on y = 0; None leaves room for a ring's break."""
    row = Row(kind)
    x = 0.0
    down: set[str] = set()
    up: set[str] = set()
    for device in devices:
        if device is None:
            x += BREAK - (UNIT_GAP if kind in ("nmos", "pmos") else 0.0)
            continue
        if device.kind != kind:
            raise ValueError(f"{device.name} is {device.kind}, not {kind}, in a {kind} row")
        if kind in ("nmos", "pmos"):
            row.units.append(Placed(device, x))
            x += mos_width(device) + UNIT_GAP
        elif kind == "rppd":
            # keep each net of a chain at one end of the row, so that it needs one channel
            first, second = device.nets["1"], device.nets["2"]
            flip = first in up or second in down
            (up if flip else down).add(first)
            (down if flip else up).add(second)
            row.units.append(Placed(device, x, flip=flip))
            x += RES_PITCH
        else:
            row.units.append(Placed(device, x + 0.6))
            x += device.w_um + 1.2 + CAP_GAP
    return row


def unit_pins(unit: Placed) -> tuple[list[Pin], list[Pin]]:
    """The pins of one unit that go down and up, at the unit's place."""
    d, x, y = unit.device, unit.x, unit.y
    if d.kind in ("nmos", "pmos"):
        width = mos_width(d)
        down = [Pin(d.nets["d"], x + 0.15, y + 0.1), Pin(d.nets["s"], x + width - 0.15, y + 0.1)]
        up = [Pin(d.nets["g"], x + 0.34 + d.l_um / 2, y + d.w_um + 0.35)]
        return down, up
    if d.kind == "rppd":
        low, high = (d.nets["2"], d.nets["1"]) if unit.flip else (d.nets["1"], d.nets["2"])
        return [Pin(low, x + d.w_um / 2, y - 0.28)], [Pin(high, x + d.w_um / 2, y + d.l_um + 0.28)]
    centre = x + d.w_um / 2
    down = [Pin(d.nets["minus"], centre, y - 0.6 - 1.0, layer="Metal3", width=0.3)]
    up = [Pin(d.nets["plus"], centre, y + d.l_um + 0.6 + 1.6, layer="Metal3", width=0.3)]
    return down, up


def row_pins(row: Row) -> tuple[list[Pin], list[Pin]]:
    down, up = [], []
    for unit in row.units:
        d, u = unit_pins(unit)
        down += d
        up += u
    return down, up


def draw_unit(canvas, unit: Placed) -> None:
    kit, d, x, y = canvas.kit, unit.device, unit.x, unit.y
    if d.kind in ("nmos", "pmos"):
        canvas.place(kit.mos(d.kind, d.w_um, d.l_um), x, y)
        gate_x, top = x + 0.34 + d.l_um / 2, y + d.w_um
        canvas.rect("GatPoly", x + 0.34, top, x + 0.34 + d.l_um, top + GATE_PAD)
        canvas.cont(gate_x, top + 0.35)
        canvas.rect("Metal1", gate_x - 0.13, top + 0.22, gate_x + 0.13, top + 0.48)
    elif d.kind == "rppd":
        canvas.place(kit.rppd(d.w_um, d.l_um), x, y)
    else:
        canvas.place(kit.cmim(d.w_um, d.l_um), x, y)
        centre = x + d.w_um / 2
        # bottom plate: a Metal5 tab under the plate, stacked down to Metal3
        canvas.rect("Metal5", centre - 0.5, y - 0.6 - 1.5, centre + 0.5, y - 0.6)
        canvas.place(kit.via_stack("Metal3", "Metal5", 1, 1), centre, y - 0.6 - 1.0)
        canvas.square("Metal4", centre, y - 0.6 - 1.0, 0.4)     # M4.d: the stack's own pad is too small
        # top plate: TopMetal1 out past the plate to a stack down to Metal3
        stack_y = y + d.l_um + 0.6 + 1.6
        canvas.rect("TopMetal1", centre - 0.82, y + d.l_um - 1.8, centre + 0.82, stack_y)
        canvas.place(kit.via_stack("Metal3", "TopMetal1", 1, 1), centre, stack_y)
        canvas.square("Metal4", centre, stack_y, 0.4)


@dataclass
class Ring:
    """A guard ring around some units of a group: "p" a p+ ring on the substrate, "n" an n+ ring
    in an n-well of its own; tie is the net of the ring (and of the well). A tight ring keeps the
    kit's minimum gaps to its units and its n-well."""

    tie: str
    well: str
    names: set[str]
    box: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)     # the ring's outer edge
    tight: bool = False

    @property
    def margin(self) -> float:
        """From the units' Activ (or outline) across the ring to its outer edge, at the sides."""
        return (SIDE_GAP if self.tight else RING_MARGIN) + RING_WIDTH

    @property
    def well_box(self) -> tuple[float, float, float, float]:
        """The box around the ring's n-well."""
        edge = WELL_ENCLOSURE if self.tight else WELL_EDGE
        x1, y1, x2, y2 = self.box
        return x1 - edge, y1 - edge, x2 + edge, y2 + edge


@dataclass
class Group:
    name: str
    rows: list[Row]
    tie: str = ""       # one ring around every unit, on this net
    well: str = "p"
    rings: list[Ring] = field(default_factory=list)   # or rings side by side, each around some units
    tight: bool = False     # one row of packed MOS units in tight rings, its channels outside them
    box: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)    # around the rings
    bars: list[float] = field(default_factory=list)   # bottoms of tie bars across the rings
    extent: tuple[float, float] = (0.0, 0.0)          # bottom and top, with the channels outside the rings

    def __post_init__(self):
        if self.tight and len(self.rows) != 1:
            raise ValueError(f"group {self.name}: a tight group has one row, not {len(self.rows)}")
        names = [unit.device.name for row in self.rows for unit in row.units]
        if not self.rings:
            self.rings = [Ring(self.tie, self.well, set(names))]
        held = [name for ring in self.rings for name in ring.names]
        if sorted(held) != sorted(names):
            raise ValueError(f"group {self.name}: the rings hold {sorted(set(held) ^ set(names))} wrongly")
        if self.tight:
            self._pack()

    def _pack(self) -> None:
        """Place the row's units left to right from x = 0, as close as the rules allow."""
        (row,) = self.rows
        if not self.mos:
            raise ValueError(f"group {self.name}: a tight group holds MOS units, not {row.kind}")
        for ring in self.rings:
            ring.tight = True
        x = 0.0
        for index, unit in enumerate(row.units):
            if index:
                x += self._gap(row.units[index - 1], unit)
            unit.x = x
            x += mos_width(unit.device)

    def _gap(self, left: Placed, right: Placed) -> float:
        ring = self.ring_of(left.device.name)
        if ring is not self.ring_of(right.device.name):
            return WELL_SPLIT
        facing = (left.device.nets["s"], right.device.nets["d"])
        return STACKED_GAP if ring.tie not in facing else PACKED_GAP

    @property
    def width(self) -> float:
        return max(row.width for row in self.rows)

    @property
    def mos(self) -> bool:
        return self.rows[0].kind in ("nmos", "pmos")

    def shift(self, dx: float) -> None:
        for row in self.rows:
            row.shift(dx)

    def ring_of(self, name: str) -> Ring:
        return next(ring for ring in self.rings if name in ring.names)

    def units(self):
        return [unit for row in self.rows for unit in row.units]


class Floor:
    """Two columns of groups, each stacked upwards, with the trunks between them.

    The right column's tracks run left to the trunks on Metal2, the left column's run right on
    Metal4, so that tracks of the two columns at one height never meet. The left column's rows
    are aligned on their right ends, the right column's on their left ends, next to the trunks.
    """

    def __init__(self, left: list[Group], right: list[Group], ports: list[str], labels: list[str] = (),
                 quiet: list[str] = (), order: list[str] = ()):
        self.columns = {"left": left, "right": right}
        self.groups = left + right
        self.ports = ports
        self.labels = list(labels)
        for group in left:
            width = group.width
            for row in group.rows:
                row.shift(width - row.width)
        # which channels each net is in, once the pins on their own ring's net are strapped
        channels: dict[str, set[int]] = {}
        index = 0
        for group in self.groups:
            for row in group.rows:
                for pins in self._split(group, row):
                    for pin in pins:
                        channels.setdefault(pin.net, set()).add(index)
                    index += 1
            for ring in group.rings:
                channels.setdefault(ring.tie, set()).add(-1 - index)
                channels[ring.tie].add(-2 - index)
        nets = {net for net, where in channels.items() if len(where) > 1} | set(ports)
        # in the given order, then the others (VSS and VDD first); a wider gap either side of a quiet trunk
        rest = sorted(nets - set(order), key=lambda net: (net not in ("VSS", "VDD"), net))
        self.trunk_nets = [net for net in order if net in nets] + rest
        self.trunks = {}
        x = 0.0
        for index, net in enumerate(self.trunk_nets):
            if index:
                x += QUIET_PITCH if {net, self.trunk_nets[index - 1]} & set(quiet) else TRUNK_PITCH
            self.trunks[net] = x
        # a ring's outer edge lies its margin beyond its units
        for group in self.groups:
            inset = TRUNK_CLEARANCE + group.rings[0].margin
            if group in left:
                group.shift(-inset - group.width)
            else:
                group.shift(max(self.trunks.values()) + inset)
        for group in self.groups:
            for ring in group.rings:
                units = [unit for unit in group.units() if unit.device.name in ring.names]
                ring.box = (min(unit_left(unit) for unit in units) - ring.margin, 0.0,
                            max(unit_right(unit) for unit in units) + ring.margin, 0.0)

    def side(self, group: Group) -> str:
        return "left" if group in self.columns["left"] else "right"

    def _split(self, group: Group, row: Row) -> tuple[list[Pin], list[Pin]]:
        """The row's pins that enter its channels, below and above; the others become its straps.

        A strap runs on Metal1 to the ring or tie bar next to the row: MOS rows have a bar between
        them, other rows only the ring, so only the first row's straps go down and the last's up."""
        row.straps = []
        channel_pins = ([], [])
        first, last = row is group.rows[0], row is group.rows[-1]
        for unit in row.units:
            tie = group.ring_of(unit.device.name).tie
            for direction, pins, kept in zip((-1, +1), unit_pins(unit), channel_pins):
                free = group.mos or (first if direction < 0 else last)
                for pin in pins:
                    if pin.net == tie and pin.layer == "Metal1" and free:
                        row.straps.append((pin, direction))
                    elif group.tight and pin.layer == "Metal1":
                        # out over the ring on Metal3, from a via stack at the pin
                        kept.append(Pin(pin.net, pin.x, pin.y, "Metal3", 0.2, start="Metal1"))
                    else:
                        kept.append(pin)
        return channel_pins

    def route(self) -> None:
        """Give every channel its tracks, from the pins' x alone. The rows are still at y = 0, and
        each channel keeps its pins relative to its row's bottom."""
        for side, groups in self.columns.items():
            layer = "Metal2" if side == "right" else "Metal4"
            for group in groups:
                for index, row in enumerate(group.rows):
                    for unit in row.units:
                        unit.y = 0.0
                    down, up = self._split(group, row)
                    if index == 0:
                        # each ring meets the track of its net on the side that faces the trunks: across
                        # it, or where the channel is outside the well, down from its corner on Metal1
                        for ring in group.rings:
                            x = ring.box[2] - RING_WIDTH / 2 if side == "left" else ring.box[0] + RING_WIDTH / 2
                            y = -BELOW_GAP - RING_WIDTH / 2 if group.tight else None
                            down.append(Pin(ring.tie, x, y))
                    row.below = Channel(-1, 0.0, down, layer)
                    row.below.assign(self.trunks)
                    row.above = Channel(+1, 0.0, up, layer)
                    row.above.assign(self.trunks)

    def place(self) -> None:
        """Stack the rows and groups of each column bottom up, on the depths of their channels."""
        for groups in self.columns.values():
            y = 0.0
            for group in groups:
                if group.tight:
                    y = self._tight(group, y) + GROUP_GAP
                    continue
                bottom = y
                y += RING_WIDTH + RING_MARGIN
                group.bars = []
                ends = [bottom + RING_WIDTH / 2]
                for index, row in enumerate(group.rows):
                    if index and group.mos:
                        # LU.a, LU.b: a tie bar between rows keeps every device within 20 um of a tie
                        group.bars.append(y + 0.4)
                        ends.append(y + 0.4 + RING_WIDTH / 2)
                        y += 0.4 + RING_WIDTH + 0.8
                    else:
                        ends.append(None)
                    y = self._row(row, y)
                y += RING_MARGIN
                top = y + RING_WIDTH
                ends.append(top - RING_WIDTH / 2)
                # the straps of a row end on the nearest tie below and above it
                for index, row in enumerate(group.rows):
                    below = next(end for end in reversed(ends[:index + 2]) if end is not None)
                    above = next(end for end in ends[index + 2:] if end is not None)
                    row.ends = {-1: below, +1: above}
                for ring in group.rings:
                    ring.box = (ring.box[0], bottom, ring.box[2], top)
                group.box = (min(ring.box[0] for ring in group.rings), bottom,
                             max(ring.box[2] for ring in group.rings), top)
                group.extent = (bottom, top)
                y = top + GROUP_GAP

    def _tight(self, group: Group, y: float) -> float:
        """Place a tight group from y up: its lower channel, its wells (the rings around the row),
        its upper channel. Each channel's nearest track keeps 0.6 um from the wells' edge."""
        (row,) = group.rows
        group.bars = []
        bottom = y + row.below.depth
        low = bottom + WELL_ENCLOSURE       # the rings' outer edge
        row.y = low + RING_WIDTH + BELOW_GAP
        for unit in row.units:
            unit.y = row.y
        high = row.y + max(unit.device.w_um for unit in row.units) + ABOVE_GAP + RING_WIDTH
        top = high + WELL_ENCLOSURE
        row.below.move(bottom, row.y)
        row.above.move(top, row.y)
        # the rings' bottom and top sides, at one height for every ring of the row
        row.ends = {-1: low + RING_WIDTH / 2, +1: high - RING_WIDTH / 2}
        for ring in group.rings:
            ring.box = (ring.box[0], low, ring.box[2], high)
        group.box = (min(ring.box[0] for ring in group.rings), low, max(ring.box[2] for ring in group.rings), high)
        group.extent = (y, row.above.edge + row.above.depth + 0.4)
        return group.extent[1]

    def arrange(self) -> None:
        """Both passes: the tracks of every channel, then the place of every row."""
        self.route()
        self.place()

    def _row(self, row: Row, y: float) -> float:
        low = min(unit_bottom(unit) for unit in row.units)      # the units are at y = 0 here
        row.y = y + row.below.depth + ROW_GAP - low
        for unit in row.units:
            unit.y = row.y
        row.below.move(row.y + low - ROW_GAP, row.y)
        high = max(unit_top(unit) for unit in row.units)
        row.above.move(high + ROW_GAP, row.y)
        return row.above.edge + row.above.depth + 0.4

    def draw(self, canvas) -> None:
        for groups in self.columns.values():
            for group in groups:
                for row in group.rows:
                    for unit in row.units:
                        draw_unit(canvas, unit)
                for ring in group.rings:
                    x1, y1, x2, y2 = ring.box
                    canvas.ring(x1, y1, x2, y2, ring.well)
                    for bar in group.bars:
                        canvas.bar(x1, bar, x2, ring.well)
                for row in group.rows:
                    for channel in (row.below, row.above):
                        canvas.channel(channel, self.trunks)
                    for pin, direction in row.straps:
                        canvas.rect("Metal1", pin.x - pin.width / 2, row.y + pin.y, pin.x + pin.width / 2,
                                    row.ends[direction])
                self._implants(canvas, group)
        self._trunks(canvas)
        self._outer_ring(canvas)

    def _implants(self, canvas, group: Group) -> None:
        x1, y1, x2, y2 = group.box
        if group.mos:
            canvas.rect("ThickGateOx", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
        for ring in group.rings:
            if ring.well == "n":
                canvas.rect("NWell", *ring.well_box)

    def well_errors(self) -> list[str]:
        """What is wrong with the n-wells: a pMOS unit not in exactly one n-well (by NW.c1's 0.62 um
        around its Activ), or in a well whose net is not its bulk's, or a p+ terminal at VDD in a well
        that is not at VDD (it would forward-bias the well), or two wells at different nets closer
        than NW.b1's 1.8 um."""
        errors = []
        wells = [ring for group in self.groups for ring in group.rings if ring.well == "n"]
        for group in self.groups:
            for unit in group.units():
                d = unit.device
                if d.kind != "pmos":
                    continue
                x1, y1, x2, y2 = unit.x, unit.y, unit.x + mos_width(d), unit.y + d.w_um
                inside = []
                for ring in wells:
                    w1, v1, w2, v2 = ring.well_box
                    if min(x1 - w1, y1 - v1, w2 - x2, v2 - y2) > WELL_ENCLOSURE - 0.001:
                        inside.append(ring)
                if len(inside) != 1:
                    errors.append(f"{d.name} is in {len(inside)} n-wells")
                    continue
                tie = inside[0].tie
                if tie != d.nets["b"]:
                    errors.append(f"{d.name} has its bulk at {d.nets['b']} in a well at {tie}")
                if tie != "VDD" and "VDD" in (d.nets["d"], d.nets["s"]):
                    errors.append(f"{d.name} puts p+ at VDD in the well at {tie}")
        for index, one in enumerate(wells):
            for other in wells[index + 1:]:
                if one.tie == other.tie:
                    continue
                a, b = one.well_box, other.well_box
                gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
                if gap < 1.8 - 0.001:
                    errors.append(f"wells at {one.tie} and {other.tie} {gap:.2f} um apart")
        return errors

    def spans(self) -> dict[str, list[float]]:
        """The lowest and highest track of each trunk's net."""
        spans: dict[str, list[float]] = {}
        for group in self.groups:
            for row in group.rows:
                for channel in (row.below, row.above):
                    for track in channel.tracks:
                        if track.net in self.trunks:
                            low, high = spans.setdefault(track.net, [track.y, track.y])
                            spans[track.net] = [min(low, track.y), max(high, track.y)]
        return spans

    def _trunks(self, canvas) -> None:
        spans = self.spans()
        top = max(group.extent[1] for group in self.groups)
        self.outer = (min(g.box[0] for g in self.groups) - GROUP_GAP - 0.3, -GROUP_GAP - 0.3,
                      max(g.box[2] for g in self.groups) + GROUP_GAP + 0.3, top + GROUP_GAP + 0.3)
        for net, x in self.trunks.items():
            if net not in spans:
                raise ValueError(f"trunk {net} meets no track")
            low, high = spans[net]
            if net == "VSS":
                low = self.outer[1] + 0.15
            # the port's pin: the trunk's top micron, above its last track
            canvas.rect("Metal3", x - TRUNK_WIDTH / 2, low - 0.15, x + TRUNK_WIDTH / 2, high + 1.3)
            if net in self.ports:
                canvas.rect("Metal3.pin", x - TRUNK_WIDTH / 2, high + 0.3, x + TRUNK_WIDTH / 2, high + 1.3)
                canvas.label(net, "Metal3.pin", x, high + 0.8)
            if net in self.labels:
                # a net's name on its own metal, so that extraction keeps it
                canvas.label(net, "Metal3", x, (low + high) / 2)
        for net in self.labels:
            if net not in self.trunks:
                raise ValueError(f"label {net} is on no trunk")

    def _outer_ring(self, canvas) -> None:
        x1, y1, x2, y2 = self.outer
        canvas.ring(x1, y1, x2, y2, "p")
        # the VSS trunk onto the ring's bottom side; its Metal2 pad (INNER_PAD) stays inside the outline
        canvas.via("Metal1", "Metal3", self.trunks["VSS"], y1 + INNER_PAD / 2)
