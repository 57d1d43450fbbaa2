"""Rows of single-gate units in guard-ringed groups, joined by channels and trunks.

A group is a stack of rows inside its own guard ring. Every row has a channel below it, into
which the sources and drains (or a resistor's or capacitor's first terminal) come down, and a
channel above it for the gates (or the second terminal). A net that is in more than one
channel, or is a port, runs on a vertical Metal3 trunk of its own between the two columns of
groups; its tracks run out to the trunks and cross the rings there. The whole cell has a p+
ring.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from obelta.layout.route import INNER_PAD, RING_WIDTH, Channel, Pin

UNIT_GAP = 1.0      # between the Activ of neighbouring MOS units
RES_PITCH = 1.9     # between neighbouring rppd bodies
CAP_GAP = 1.5       # between the Metal5 plates of neighbouring capacitors
ROW_GAP = 0.8       # between a row's outline and the first track of its channel
RING_MARGIN = 2.0   # between a ring and what it holds
GROUP_GAP = 3.0     # between neighbouring group rings
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
TRUNK_CLEARANCE = 4.0   # between the outermost trunks and the outer edge of a group's ring
GATE_PAD = 0.55     # gate poly drawn past the PCell's Activ end, holding its contact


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

    @property
    def width(self) -> float:
        return max(unit_right(unit) for unit in self.units)


def mos_width(device) -> float:
    """The Activ width of a single-gate HV unit: two 0.34 um source/drain ends and the gate."""
    return device.l_um + 0.68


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
    """Place the devices left to right, from x = 0, bottoms on y = 0."""
    row = Row(kind)
    x = 0.0
    down: set[str] = set()
    up: set[str] = set()
    for device in devices:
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
class Group:
    name: str
    rows: list[Row]
    tie: str            # the net of its ring
    well: str           # "p" for a p+ ring on the substrate, "n" for an n+ ring in an n-well
    box: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)
    bars: list[float] = field(default_factory=list)   # bottoms of tie bars across the ring

    @property
    def width(self) -> float:
        return max(row.width for row in self.rows)

    def shift(self, dx: float) -> None:
        for row in self.rows:
            for unit in row.units:
                unit.x += dx


class Floor:
    """Two columns of groups, each stacked upwards in its ring, with the trunks between them.

    The right column's tracks run left to the trunks on Metal2, the left column's run right on
    Metal4, so that tracks of the two columns at one height never meet.
    """

    def __init__(self, left: list[Group], right: list[Group], ports: list[str]):
        self.columns = {"left": left, "right": right}
        self.groups = left + right
        self.ports = ports
        channels: dict[str, set[int]] = {}
        index = 0
        for group in self.groups:
            for row in group.rows:
                for pins in row_pins(row):
                    for pin in pins:
                        channels.setdefault(pin.net, set()).add(index)
                    index += 1
            channels.setdefault(group.tie, set()).add(-1 - index)
        nets = {net for net, where in channels.items() if len(where) > 1} | set(ports)
        self.trunk_nets = sorted(nets, key=lambda net: (net not in ("VSS", "VDD"), net))
        self.trunks = {net: index * TRUNK_PITCH for index, net in enumerate(self.trunk_nets)}
        # a ring's outer edge lies RING_MARGIN + RING_WIDTH beyond its units
        inset = TRUNK_CLEARANCE + RING_MARGIN + RING_WIDTH
        for group in left:
            group.shift(-inset - group.width)
        for group in right:
            group.shift(max(self.trunks.values()) + inset)

    def arrange(self) -> None:
        """Give every row its y and every channel its tracks, bottom up in each column."""
        for side, groups in self.columns.items():
            layer = "Metal2" if side == "right" else "Metal4"
            y = 0.0
            for group in groups:
                bottom = y
                y += 0.3 + RING_MARGIN
                group.bars = []
                for index, row in enumerate(group.rows):
                    if index and row.kind in ("nmos", "pmos"):
                        # LU.a, LU.b: a tie bar between rows keeps every device within 20 um of a tie
                        group.bars.append(y + 0.4)
                        y += 0.4 + RING_WIDTH + 0.8
                    y = self._row(row, y, layer)
                x1 = min(unit.x for row in group.rows for unit in row.units) - RING_MARGIN - RING_WIDTH
                x2 = group.width + RING_MARGIN + RING_WIDTH
                y += RING_MARGIN
                group.box = (x1, bottom, x2, y + 0.3)
                y += 0.3 + GROUP_GAP

    def _row(self, row: Row, y: float, layer: str) -> float:
        reach = self.trunks
        down, _ = row_pins(row)
        low = min(unit_bottom(unit) for unit in row.units)
        probe = Channel(-1, low - ROW_GAP, down, layer)
        probe.assign(reach)
        row_y = y + probe.depth + ROW_GAP - low
        for unit in row.units:
            unit.y = row_y
        down, up = row_pins(row)
        row.below = Channel(-1, row_y + low - ROW_GAP, down, layer)
        row.below.assign(reach)
        high = max(unit_top(unit) for unit in row.units)
        row.above = Channel(+1, high + ROW_GAP, up, layer)
        row.above.assign(reach)
        return row.above.edge + row.above.depth + 0.4

    def draw(self, canvas) -> None:
        for side, groups in self.columns.items():
            for group in groups:
                for row in group.rows:
                    for unit in row.units:
                        draw_unit(canvas, unit)
                x1, y1, x2, y2 = group.box
                # the ring side that faces the trunks, which the tracks cross
                ties = {group.tie: x1 + 0.15 if side == "right" else x2 - 0.15}
                canvas.ring(x1, y1, x2, y2, group.well)
                for bar in group.bars:
                    canvas.bar(x1, bar, x2, group.well)
                for row in group.rows:
                    for channel in (row.below, row.above):
                        canvas.channel(channel, self.trunks, ties)
                self._implants(canvas, group)
        self._trunks(canvas)
        self._outer_ring(canvas)

    def _implants(self, canvas, group: Group) -> None:
        x1, y1, x2, y2 = group.box
        if group.rows[0].kind in ("nmos", "pmos"):
            canvas.rect("ThickGateOx", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
        if group.well == "n":     # NW.e1: 0.62 around an n+ tie in ThickGateOx
            canvas.rect("NWell", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 0.7)

    def _trunks(self, canvas) -> None:
        spans: dict[str, list[float]] = {}
        for group in self.groups:
            for row in group.rows:
                for channel in (row.below, row.above):
                    for track in channel.tracks:
                        if track.net in self.trunks:
                            low, high = spans.setdefault(track.net, [track.y, track.y])
                            spans[track.net] = [min(low, track.y), max(high, track.y)]
        top = max(group.box[3] for group in self.groups)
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

    def _outer_ring(self, canvas) -> None:
        x1, y1, x2, y2 = self.outer
        canvas.ring(x1, y1, x2, y2, "p")
        # the VSS trunk onto the ring's bottom side; its Metal2 pad (INNER_PAD) stays inside the outline
        canvas.via("Metal1", "Metal3", self.trunks["VSS"], y1 + INNER_PAD / 2)
