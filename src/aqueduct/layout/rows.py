"""Rows of tiles joined by met2 tracks and met3 spines, the routing that the core's drawing uses."""
from dataclasses import dataclass, field

from ..diffusion import CONTACT
from .contacts import RING, TRACK, TRACK_PITCH, contact_row, join_columns, mcon_on, via_on
from .primitives import IMPLANT_ENCLOSE, MCON, MCON_SPACE, TILE_GAP, VIA, Drawing, Terminal, Tile, snap

TAP_SPACE = 0.34        # tap strip to the band, clear of the tiles' implants
ROW_GAP = 0.6
TRACK_MARGIN = 0.3
SPINE = 0.4
SPINE_PITCH = 0.8
VIA2 = 0.2
MET2_ENCLOSE_VIA2 = 0.085
MET3_ENCLOSE_VIA2 = 0.065


@dataclass
class Row:
    """Tiles side by side over a tap strip on the row's rail.

    Every terminal runs as a met1 stripe across the row's band; the rail's
    stripes run on down into the tap strip, and each other net gets one met2
    track across the band.
    """

    name: str
    tiles: list[Tile]
    rail: str
    implant: str = "psdm"
    gaps: list[float] = field(default_factory=list)
    references: dict[str, str] = field(default_factory=dict)
    offset: float = 0.0

    def positions(self) -> list[float]:
        xs, x = [], self.offset
        for index, tile in enumerate(self.tiles):
            xs.append(snap(x))
            gap = self.gaps[index] if index < len(self.gaps) else TILE_GAP
            x = snap(x + tile.drawing.width + gap)
        return xs

    @property
    def width(self) -> float:
        if not self.tiles:
            return 0.0
        return snap(self.positions()[-1] + self.tiles[-1].drawing.width)

    def columns(self) -> list[Terminal]:
        """Every terminal moved to its place in the row."""
        found = []
        for x, tile in zip(self.positions(), self.tiles):
            for t in tile.terminals:
                found.append(Terminal(t.net, snap(x + t.x0), snap(x + t.x1), t.y0, t.y1))
        return found

    def nets(self) -> list[str]:
        """Nets with a track, those that follow the row's rail first, each group from the left."""
        ordered = sorted(self.columns(), key=lambda column: (self.references.get(column.net, self.rail) != self.rail,
                                                             column.x0))
        return list(dict.fromkeys(column.net for column in ordered if column.net != self.rail))

    def slots(self) -> dict[str, int]:
        """Each net's track slot; one slot stays empty between the nets of the two rails."""
        found, slot, previous = {}, 0, None
        for net in self.nets():
            side = self.references.get(net, self.rail) == self.rail
            if previous is not None and side != previous:
                slot += 1
            found[net], previous, slot = slot, side, slot + 1
        return found

    @property
    def band_y0(self) -> float:
        return snap(RING + TAP_SPACE)

    def band_height(self) -> float:
        tallest = max(tile.drawing.height for tile in self.tiles)
        used = max(self.slots().values(), default=-1) + 1
        return snap(max(tallest, 2 * TRACK_MARGIN + used * TRACK_PITCH))

    @property
    def height(self) -> float:
        return snap(self.band_y0 + self.band_height())

    def track_y(self) -> dict[str, float]:
        """Each net's track, in the row's own coordinates."""
        return {net: snap(self.band_y0 + TRACK_MARGIN + (k + 0.5) * TRACK_PITCH) for net, k in self.slots().items()}


def tap_strip(drawing: Drawing, x0: float, x1: float, y: float, net: str, implant: str) -> None:
    """A horizontal tap with li1 and a met1 bar over it, from x0 to x1, its lower edge at y."""
    drawing.add("tap", x0, y, x1, y + RING)
    drawing.add(implant, x0 - IMPLANT_ENCLOSE, y - IMPLANT_ENCLOSE, x1 + IMPLANT_ENCLOSE, y + RING + IMPLANT_ENCLOSE)
    drawing.add("li1", x0, y, x1, y + RING, net)
    drawing.add("met1", x0, y, x1, y + RING, net)
    offset = (RING - CONTACT) / 2
    for edge in contact_row(x1 - x0, 0.2):
        drawing.add("licon", x0 + edge, y + offset, x0 + edge + CONTACT, y + offset + CONTACT, net)
    for edge in contact_row(x1 - x0, 0.25, MCON, MCON_SPACE + 0.15):
        mcon_on(drawing, x0 + edge, y + offset, net)


def via2_on(drawing: Drawing, x: float, y: float, net: str = "") -> None:
    """A via2 centred at (x, y) with its met2 and met3 landings."""
    half = VIA2 / 2
    drawing.add("via2", x - half, y - half, x + half, y + half, net)
    drawing.add("met2", x - half - MET2_ENCLOSE_VIA2, y - half - MET2_ENCLOSE_VIA2,
                x + half + MET2_ENCLOSE_VIA2, y + half + MET2_ENCLOSE_VIA2, net)
    drawing.add("met3", x - half - MET3_ENCLOSE_VIA2, y - half - MET3_ENCLOSE_VIA2,
                x + half + MET3_ENCLOSE_VIA2, y + half + MET3_ENCLOSE_VIA2, net)


def stack_on(drawing: Drawing, x: float, y: float, net: str) -> None:
    """met1 up to met3 at (x, y): a via1 and a via2 side by side on one met2 pad."""
    via_on(drawing, snap(x - VIA / 2), snap(y - VIA / 2), net)
    via2_on(drawing, x, y, net)


@dataclass
class Placed:
    row: Row
    x: float
    y: float
    strip: tuple[float, float] = (0.0, 0.0)

    @property
    def strip_y(self) -> float:
        return snap(self.y + RING / 2)


def draw_rows(drawing: Drawing, placed: list[Placed], spines: dict[str, float]) -> dict[str, list[float]]:
    """Rows with their tiles, stripes, tap strips and tracks; each track runs to its net's spine.

    Returns the heights at which each spine is reached by a track, so that the
    caller can draw the spines over them.
    """
    reached: dict[str, list[float]] = {}
    for item in placed:
        row, x, y = item.row, item.x, item.y
        tap_strip(drawing, *item.strip, y, row.rail, row.implant)
        for tx, tile in zip(row.positions(), row.tiles):
            drawing.place(tile.drawing, x + tx, y + row.band_y0)
        band0 = y + row.band_y0
        tracks = row.track_y()
        # each stripe runs only from its own metal to its track, or down into the tap strip on the rail
        for column in row.columns():
            low, high = band0 + column.y0, band0 + column.y1
            if column.net == row.rail:
                low = y + RING / 2
            elif column.net in tracks and (column.net in spines or len([c for c in row.columns() if c.net == column.net]) > 1):
                low = min(low, y + tracks[column.net] - TRACK / 2)
                high = max(high, y + tracks[column.net] + TRACK / 2)
            drawing.add("met1", x + column.x0, low, x + column.x1, high, column.net)
        for net, local in tracks.items():
            columns = [Terminal(c.net, x + c.x0, x + c.x1, c.y0, c.y1) for c in row.columns() if c.net == net]
            track = y + local
            if net in spines:
                # the track runs on to its spine
                spine = spines[net]
                left, right = min(c.x0 for c in columns), max(c.x1 for c in columns)
                drawing.add("met2", min(left, spine - SPINE / 2), track - TRACK / 2, max(right, spine + SPINE / 2),
                            track + TRACK / 2, net)
                via2_on(drawing, spine, track, net)
                reached.setdefault(net, []).append(track)
            elif len(columns) < 2:
                continue
            join_columns(drawing, columns, track)
    return reached
