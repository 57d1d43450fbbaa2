"""Shapes, vias, guard rings and two-layer channel routing in the top cell.

A channel runs along one side of a row of devices. Each pin comes into it on a vertical wire
(Metal1 or Metal3) and meets the horizontal track of its net (Metal2, or Metal4 in a channel that
runs the other way) through vias. Nets that leave the row run on to the trunks between the
columns of groups, where a vertical Metal3 trunk of their own joins their tracks in every row.
"""

from __future__ import annotations

from dataclasses import dataclass, field

GRID = 0.005
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
VIA_PAD = 0.29
INNER_PAD = 0.4
TRACK_END = 0.2
TRACK_GAP = 1.0
RING_WIDTH = 0.3
CONT_PITCH = 0.5


def snap(value: float) -> int:
    """A length in nm on the 5 nm grid."""
    return int(round(value / GRID)) * 5


@dataclass
class Pin:
    """Where a net enters a channel. y is relative to the channel's base (its row's bottom); a pin
    of y None is met by a via on the track itself (a ring's side, which crosses every track)."""

    net: str
    x: float
    y: float | None
    layer: str = "Metal1"
    width: float = 0.16
    start: str | None = None    # a via stack from this metal at the pin's own end (a wire that leaves a ring)


@dataclass
class Track:
    net: str
    index: int
    left: float
    right: float
    y: float = 0.0


@dataclass
class Channel:
    """Tracks on one side of a row: side -1 grows downwards from edge, +1 upwards.

    The tracks are on layer (Metal2, or Metal4 where the channel's group lies right of the trunks).
    """

    side: int
    edge: float
    pins: list[Pin] = field(default_factory=list)
    layer: str = "Metal2"
    tracks: list[Track] = field(default_factory=list)
    base: float = 0.0

    def move(self, edge: float, base: float = 0.0) -> None:
        """Put the channel's edge and its pins' base at their place; the tracks keep their order."""
        self.edge, self.base = edge, base
        for track in self.tracks:
            track.y = self.track_y(track.index)

    def assign(self, reach: dict[str, float] | None = None) -> None:
        """Left-edge track assignment. A net in reach runs on to its x there (its trunk)."""
        spans: dict[str, list[float]] = {}
        for pin in self.pins:
            low, high = spans.setdefault(pin.net, [pin.x, pin.x])
            spans[pin.net] = [min(low, pin.x), max(high, pin.x)]
        for net, x in (reach or {}).items():
            if net in spans:
                spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        order = sorted(spans, key=lambda net: (spans[net][0], spans[net][1], net))
        ends: list[float] = []
        rows: dict[str, int] = {}
        for net in order:
            low, high = spans[net]
            for index, end in enumerate(ends):
                if low - end >= TRACK_GAP:
                    ends[index], rows[net] = high, index
                    break
            else:
                rows[net] = len(ends)
                ends.append(high)
        self.tracks = [Track(net, rows[net], spans[net][0], spans[net][1], self.track_y(rows[net])) for net in order]

    def track_y(self, index: int) -> float:
        return self.edge + self.side * (0.6 + TRACK_WIDTH / 2 + index * TRACK_PITCH)

    @property
    def depth(self) -> float:
        """Distance from the edge to the far side of the last track."""
        if not self.tracks:
            return 0.0
        return max(abs(track.y - self.edge) for track in self.tracks) + TRACK_WIDTH / 2

    def track(self, net: str) -> Track:
        return next(track for track in self.tracks if track.net == net)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4"]


class Canvas:
    """The top cell, drawn in um."""

    def __init__(self, kit, name: str):
        self.kit = kit
        self.db = kit.db
        self.cell = kit.layout.create_cell(name)

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        box = self.db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.kit.layer(layer)).insert(box)

    def square(self, layer: str, x: float, y: float, size: float) -> None:
        x, y = snap(x) / 1000, snap(y) / 1000
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x: float, y: float):
        return self.cell.insert(self.db.CellInstArray(cell.cell_index(), self.db.Trans(snap(x), snap(y))))

    def label(self, text: str, layer: str, x: float, y: float) -> None:
        self.cell.shapes(self.kit.layer(layer)).insert(self.db.Text(text, self.db.Trans(snap(x), snap(y))))

    def cont(self, x: float, y: float) -> None:
        self.square("Cont", x, y, 0.16)

    def via(self, lower: str, upper: str, x: float, y: float) -> None:
        """Vias from lower up to upper metal at (x, y), with a pad on every metal between."""
        bottom, top = STACK.index(lower), STACK.index(upper)
        for index in range(bottom, top):
            # a pad between two vias carries no wire, so it is drawn to the minimum area (M2.d, M3.d)
            self.square(STACK[index], x, y, VIA_PAD if index == bottom else INNER_PAD)
            self.square(f"Via{index + 1}", x, y, 0.19)
        self.square(upper, x, y, VIA_PAD)

    def ring(self, x1: float, y1: float, x2: float, y2: float, tie: str) -> None:
        """A guard ring of outer box (x1, y1, x2, y2): tie "p" on the substrate, "n" in an n-well."""
        w = RING_WIDTH
        sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
        for side in sides:
            self.rect("Activ", *side)
            self.rect("Metal1", *side)
            if tie == "p":
                self.rect("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        for x in _stations(x1 + w / 2, x2 - w / 2):
            self.cont(x, y1 + w / 2)
            self.cont(x, y2 - w / 2)
        for y in _stations(y1 + w / 2, y2 - w / 2)[1:-1]:
            self.cont(x1 + w / 2, y)
            self.cont(x2 - w / 2, y)

    def bar(self, x1: float, y: float, x2: float, tie: str) -> None:
        """A tie strip of the ring's width from x1 to x2, bottom at y, joining both sides of a ring."""
        w = RING_WIDTH
        self.rect("Activ", x1, y, x2, y + w)
        self.rect("Metal1", x1, y, x2, y + w)
        if tie == "p":
            self.rect("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + w + 0.03)
        for x in _stations(x1 + w + 0.5, x2 - w - 0.5):     # clear of the ring's own contacts
            self.cont(x, y + w / 2)

    def channel(self, channel: Channel, trunks: dict[str, float]) -> None:
        """Draw the pins' vertical wires, the tracks and the vias to the pins and the trunks (Metal3)."""
        layer = channel.layer
        for pin in channel.pins:
            track = channel.track(pin.net)
            if pin.y is not None:
                self.rect(pin.layer, pin.x - pin.width / 2, channel.base + pin.y, pin.x + pin.width / 2, track.y)
                if pin.start:
                    y = channel.base + pin.y
                    self.via(pin.start, pin.layer, pin.x, y)
                    # M1.d: a gate's contact pad and the stack's are too small alone; grow them up
                    self.rect(pin.start, pin.x - VIA_PAD / 2, y - 0.13, pin.x + VIA_PAD / 2, y + 0.2)
            self.via(*sorted((pin.layer, layer), key=STACK.index), pin.x, track.y)
        for track in channel.tracks:
            self.rect(layer, track.left - TRACK_END, track.y - TRACK_WIDTH / 2,
                      track.right + TRACK_END, track.y + TRACK_WIDTH / 2)
            if track.net in trunks:
                self.via(*sorted(("Metal3", layer), key=STACK.index), trunks[track.net], track.y)


def _stations(start: float, stop: float) -> list[float]:
    """Contact centres from start to stop, both ends included, at most CONT_PITCH apart."""
    count = max(1, int((stop - start) / CONT_PITCH))
    step = (stop - start) / count
    return [start + index * step for index in range(count + 1)]
