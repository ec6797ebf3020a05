import functools
import math
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import gdstk

from ..devices import Mosfet
from ..diffusion import CONTACT, CONTACT_TO_GATE, DIFF_ENCLOSE_CONTACT, END, FINGER_W_MAX, INNER
from ..pdk import EDGE_TOLERANCE, Kit, KitError

GRID = 0.005

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nwell": (64, 20),
    "capm": (89, 44),
    "poly_rs": (66, 13),
    "urpm": (79, 20),
    "diffres": (65, 13),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvid": (81, 60),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# drawing rules used by the generators (um)
CONTACT_SPACE = 0.17
TAP_ENCLOSE_CONTACT = 0.12
POLY_ENDCAP = 0.13
POLY_CONTACT_TO_DIFF = 0.22
POLY_ENCLOSE_CONTACT = 0.08
NPC_ENCLOSE_CONTACT = 0.10
LI_ENCLOSE_CONTACT = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_ENCLOSE_MCON = 0.06
VIA = 0.15
MET_ENCLOSE_VIA = 0.085
MET_ENCLOSE_VIA_SIDE = 0.055
IMPLANT_ENCLOSE = 0.125
LVT_ENCLOSE_GATE = 0.18
SOURCE_DRAIN = 0.36
STACK_GAP = 0.30
WIRE = 0.26
GATE_LINE = 0.29
MET1_SPACE = 0.14


def snap(value: float) -> float:
    return round(value / GRID) * GRID


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def moved(self, dx: float, dy: float, flip: bool = False, height: float = 0.0) -> "Rect":
        if flip:
            y0, y1 = height - self.y1, height - self.y0
        else:
            y0, y1 = self.y0, self.y1
        return Rect(self.layer, self.x0 + dx, y0 + dy, self.x1 + dx, y1 + dy, self.net)


@dataclass
class Pin:
    name: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    use: str = "SIGNAL"
    direction: str = "INOUT"


@dataclass
class Drawing:
    name: str
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    width: float = 0.0
    height: float = 0.0
    regions: dict[str, tuple[float, float, float, float]] = field(default_factory=dict)

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str = "") -> Rect:
        rect = Rect(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)), net)
        self.rects.append(rect)
        return rect

    def place(self, other: "Drawing", dx: float, dy: float, flip: bool = False) -> None:
        for rect in other.rects:
            self.rects.append(rect.moved(dx, dy, flip, other.height))

    def pin(self, name: str, layer: str, x0: float, y0: float, x1: float, y1: float, use: str = "SIGNAL") -> None:
        self.add(layer, x0, y0, x1, y1, name)
        self.pins.append(Pin(name, layer, snap(x0), snap(y0), snap(x1), snap(y1), use))

    def cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        by_layer: dict[str, list] = {}
        for rect in self.rects:
            by_layer.setdefault(rect.layer, []).append(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)))
        for layer, shapes in by_layer.items():
            number, datatype = LAYERS[layer]
            # cut layers stay as drawn squares; other layers are merged
            if layer in ("licon", "mcon", "via", "via2"):
                merged = shapes
            else:
                merged = gdstk.boolean(shapes, [], "or", precision=1e-4)
            for polygon in merged:
                polygon.layer, polygon.datatype = number, datatype
                cell.add(polygon)
        for pin in self.pins:
            number, datatype = PIN[pin.layer]
            cell.add(gdstk.rectangle((pin.x0, pin.y0), (pin.x1, pin.y1), layer=number, datatype=datatype))
            number, datatype = LABEL[pin.layer]
            cell.add(gdstk.Label(pin.name, ((pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2), layer=number, texttype=datatype))
        number, datatype = LAYERS["boundary"]
        cell.add(gdstk.rectangle((0, 0), (self.width, self.height), layer=number, datatype=datatype))
        return cell

    def write_gds(self, path: Path) -> None:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell())
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


def contact_row(length: float, enclose: float, size: float = CONTACT, space: float = CONTACT_SPACE) -> list[float]:
    """Lower edges of as many cuts as fit in `length` with `enclose` at both ends, centred."""
    count = max(1, math.floor((length - 2 * enclose + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    # the start is snapped once, because snapping every cut can close a gap by a grid step
    start = snap((length - span) / 2)
    return [snap(start + k * (size + space)) for k in range(count)]


def mcon_on(drawing: Drawing, x: float, y: float, net: str = "") -> None:
    drawing.add("mcon", x, y, x + MCON, y + MCON, net)


def via_on(drawing: Drawing, x: float, y: float, net: str = "") -> None:
    """A via1 with lower-left corner at (x, y), with its met1 and met2 landing pads."""
    drawing.add("via", x, y, x + VIA, y + VIA, net)
    for metal in ("met1", "met2"):
        drawing.add(metal, x - MET_ENCLOSE_VIA_SIDE, y - MET_ENCLOSE_VIA, x + VIA + MET_ENCLOSE_VIA_SIDE, y + VIA + MET_ENCLOSE_VIA, net)


def sd_contacts(drawing: Drawing, x0: float, width: float, y: float, net: str = "") -> tuple[float, float]:
    """Diffusion contacts across a source or drain of `width` at height y, with li1 over them."""
    edges = contact_row(width, DIFF_ENCLOSE_CONTACT)
    for edge in edges:
        drawing.add("licon", x0 + edge, y, x0 + edge + CONTACT, y + CONTACT, net)
    left, right = x0 + edges[0] - LI_ENCLOSE_CONTACT, x0 + edges[-1] + CONTACT + LI_ENCLOSE_CONTACT
    drawing.add("li1", left, y, right, y + CONTACT, net)
    return left, right


def gate_contact(drawing: Drawing, x: float, y_center: float, net: str = "") -> tuple[float, float, float, float]:
    """Poly contact with its npc and li1 pad; x is the contact's left edge. Returns the li1 pad."""
    y = y_center - CONTACT / 2
    drawing.add("licon", x, y, x + CONTACT, y + CONTACT, net)
    drawing.add("npc", x - NPC_ENCLOSE_CONTACT, y - NPC_ENCLOSE_CONTACT, x + CONTACT + NPC_ENCLOSE_CONTACT, y + CONTACT + NPC_ENCLOSE_CONTACT)
    pad = (x - LI_ENCLOSE_CONTACT, y - 0.04, x + CONTACT + LI_ENCLOSE_CONTACT, y + CONTACT + 0.04)
    drawing.add("li1", *pad, net)
    return pad


@dataclass
class Nfet:
    """nfet_01v8_lvt with `fingers` gates side by side, sources and drains alternating."""

    w: float
    l: float
    fingers: int = 1
    name: str = "nfet"

    def draw(self, nets: tuple[str, str, str] = ("D", "G", "S")) -> Drawing:
        drain, gate, source = nets
        finger_w = snap(self.w / self.fingers)
        drawing = Drawing(self.name)
        strip, inner = END, INNER
        x = strip
        gates = []
        for _ in range(self.fingers):
            gates.append(x)
            x += self.l + inner
        length = gates[-1] + self.l + strip
        bar_space = 0.12
        comb_space = 0.6
        bottom = 0.0
        bar_y0 = bottom + comb_space
        bar_y1 = snap(bar_y0 + CONTACT + 2 * POLY_ENCLOSE_CONTACT)
        diff_y0 = snap(bar_y1 + bar_space)
        diff_y1 = snap(diff_y0 + finger_w)
        drawing.add("diff", 0, diff_y0, length, diff_y1)

        # gates, strapped by a poly bar below the diffusion

        for g in gates:
            drawing.add("poly", g, bar_y0, g + self.l, diff_y1 + POLY_ENDCAP)
        drawing.add("poly", gates[0], bar_y0, gates[-1] + self.l, bar_y1)
        contact_y = (bar_y0 + bar_y1) / 2 - CONTACT / 2
        pads = []
        for g in gates:
            for edge in contact_row(self.l, POLY_ENCLOSE_CONTACT):
                drawing.add("licon", g + edge, contact_y, g + edge + CONTACT, contact_y + CONTACT, gate)
                pads.append(g + edge)
        drawing.add("npc", pads[0] - NPC_ENCLOSE_CONTACT, contact_y - NPC_ENCLOSE_CONTACT,
                    pads[-1] + CONTACT + NPC_ENCLOSE_CONTACT, contact_y + CONTACT + NPC_ENCLOSE_CONTACT)
        drawing.add("li1", pads[0] - LI_ENCLOSE_CONTACT, contact_y, pads[-1] + CONTACT + LI_ENCLOSE_CONTACT, contact_y + CONTACT, gate)

        # source and drain columns, each with li1 and an mcon to met1
        columns = [0.0] + [g + self.l for g in gates]
        edges = contact_row(finger_w, DIFF_ENCLOSE_CONTACT)
        column_nets = []
        for k, x0 in enumerate(columns):
            cx = x0 + (CONTACT_TO_GATE if k > 0 else DIFF_ENCLOSE_CONTACT)
            net = source if k % 2 == 0 else drain
            for edge in edges:
                drawing.add("licon", cx, diff_y0 + edge, cx + CONTACT, diff_y0 + edge + CONTACT, net)
            drawing.add("li1", cx, diff_y0 + edges[0] - LI_ENCLOSE_CONTACT, cx + CONTACT, diff_y0 + edges[-1] + CONTACT + LI_ENCLOSE_CONTACT, net)
            column_nets.append((cx, net))

        # met1 combs: sources above, drains below the gate strap
        top = diff_y1 + 0.5
        for cx, net in column_nets:
            mcon_y = diff_y0 + finger_w / 2 - MCON / 2
            mcon_on(drawing, cx, mcon_y, net)
            if net == source:
                drawing.add("met1", cx - 0.03, mcon_y - MET1_ENCLOSE_MCON, cx + MCON + 0.03, top + WIRE, net)
            else:
                drawing.add("met1", cx - 0.03, bottom, cx + MCON + 0.03, mcon_y + MCON + MET1_ENCLOSE_MCON, net)
        sources = [cx for cx, net in column_nets if net == source]
        drains = [cx for cx, net in column_nets if net == drain]
        drawing.add("met1", sources[0] - 0.03, top, sources[-1] + MCON + 0.03, top + WIRE, source)
        drawing.add("met1", drains[0] - 0.03, bottom, drains[-1] + MCON + 0.03, bottom + WIRE, drain)

        # implants
        drawing.add("nsdm", -IMPLANT_ENCLOSE, diff_y0 - IMPLANT_ENCLOSE, length + IMPLANT_ENCLOSE, diff_y1 + IMPLANT_ENCLOSE)
        drawing.add("lvtn", gates[0] - LVT_ENCLOSE_GATE, diff_y0 - LVT_ENCLOSE_GATE, gates[-1] + self.l + LVT_ENCLOSE_GATE, diff_y1 + LVT_ENCLOSE_GATE)

        drawing.width = snap(length)
        drawing.height = snap(top + WIRE)
        drawing.pins.append(Pin(gate, "li1", pads[0] - LI_ENCLOSE_CONTACT, contact_y, pads[0] + CONTACT + LI_ENCLOSE_CONTACT, contact_y + CONTACT))
        drawing.pins.append(Pin(source, "met1", sources[0] - 0.03, top, sources[-1] + MCON + 0.03, top + WIRE))
        drawing.pins.append(Pin(drain, "met1", drains[0] - 0.03, bottom, drains[-1] + MCON + 0.03, bottom + WIRE))
        return drawing


RING = snap(CONTACT + 2 * TAP_ENCLOSE_CONTACT)


def guard_ring(drawing: Drawing, x0: float, y0: float, x1: float, y1: float, net: str = "VSS",
               implant: str = "psdm") -> None:
    """Tap ring whose inner edge is the box (x0, y0, x1, y1), with li1 and met1 over it.

    psdm makes it a p-tap ring on the substrate, nsdm an n-tap ring in an n-well.
    """
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        drawing.add("tap", sx0, sy0, sx1, sy1)
        drawing.add("li1", sx0, sy0, sx1, sy1, net)
        drawing.add("met1", sx0, sy0, sx1, sy1, net)
    drawing.add(implant, outer[0] - IMPLANT_ENCLOSE, outer[1] - IMPLANT_ENCLOSE, outer[2] + IMPLANT_ENCLOSE, y0 + IMPLANT_ENCLOSE)
    drawing.add(implant, outer[0] - IMPLANT_ENCLOSE, y1 - IMPLANT_ENCLOSE, outer[2] + IMPLANT_ENCLOSE, outer[3] + IMPLANT_ENCLOSE)
    drawing.add(implant, outer[0] - IMPLANT_ENCLOSE, y0, x0 + IMPLANT_ENCLOSE, y1)
    drawing.add(implant, x1 - IMPLANT_ENCLOSE, y0, outer[2] + IMPLANT_ENCLOSE, y1)

    # contacts along the ring's centre line, kept clear of the corners
    for horizontal, (a0, a1, fixed) in [
        (True, (outer[0], outer[2], outer[1])),
        (True, (outer[0], outer[2], y1)),
        (False, (y0, y1, outer[0])),
        (False, (y0, y1, x1)),
    ]:
        offset = (RING - CONTACT) / 2
        for edge in contact_row(a1 - a0, 0.2):
            if horizontal:
                drawing.add("licon", a0 + edge, fixed + offset, a0 + edge + CONTACT, fixed + offset + CONTACT, net)
            else:
                drawing.add("licon", fixed + offset, a0 + edge, fixed + offset + CONTACT, a0 + edge + CONTACT, net)
        for edge in contact_row(a1 - a0, 0.25, MCON, MCON_SPACE + 0.15):
            if horizontal:
                mcon_on(drawing, a0 + edge, fixed + offset, net)
            else:
                mcon_on(drawing, fixed + offset, a0 + edge, net)


def ringed(inner: Drawing, name: str, space: float = 0.6, net: str = "VSS") -> Drawing:
    """`inner` inside a guard ring, with the ring labelled as `net` on met1.

    The cell's outline includes the ring's p+ implant, so that the LEF's size
    covers every drawn shape.
    """
    drawing = Drawing(name)
    edge = IMPLANT_ENCLOSE
    origin = ring_offset(space)
    drawing.place(inner, origin, origin)
    drawing.pins.extend(Pin(p.name, p.layer, p.x0 + origin, p.y0 + origin, p.x1 + origin, p.y1 + origin, p.use) for p in inner.pins)
    guard_ring(drawing, edge + RING, edge + RING, origin + inner.width + space, origin + inner.height + space, net)
    drawing.width = snap(2 * origin + inner.width)
    drawing.height = snap(2 * origin + inner.height)
    far_x, far_y = drawing.width - edge, drawing.height - edge
    for x0, y0, x1, y1 in ((edge, edge, far_x, edge + RING), (edge, far_y - RING, far_x, far_y),
                           (edge, edge + RING, edge + RING, far_y - RING), (far_x - RING, edge + RING, far_x, far_y - RING)):
        drawing.pins.append(Pin(net, "met1", x0, y0, x1, y1, "GROUND"))
    return drawing


def ring_offset(space: float) -> float:
    """Where `ringed` places the inner drawing's origin."""
    return snap(IMPLANT_ENCLOSE + RING + space)


def implants(drawing: Drawing, x0: float, y0: float, x1: float, y1: float, gate_x0: float, gate_x1: float) -> None:
    """n+ implant over the diffusion box and low-Vt implant over its gates."""
    drawing.add("nsdm", x0 - IMPLANT_ENCLOSE, y0 - IMPLANT_ENCLOSE, x1 + IMPLANT_ENCLOSE, y1 + IMPLANT_ENCLOSE)
    drawing.add("lvtn", gate_x0 - LVT_ENCLOSE_GATE, y0 - LVT_ENCLOSE_GATE, gate_x1 + LVT_ENCLOSE_GATE, y1 + LVT_ENCLOSE_GATE)


def nfet_cell(nfet: Nfet, name: str) -> Drawing:
    """One multi-finger nfet alone in a ring (the ring is its bulk, VSS)."""
    return ringed(nfet.draw(("D", "G", "S")), name)


# tiles: a device drawn for a row. Every met1 shape of a tile lies in one of its
# terminals' columns, and a column may be drawn over the tile's whole height
# without touching any other met1 of the tile, so that a row can run each
# terminal as a vertical met1 stripe across its band and join it to met2 tracks.
STRIPE = 0.32       # a stripe takes a via1 with its larger enclosure on every side
STRIPE_SPACE = 0.14
TILE_GAP = 0.6      # between the boxes of neighbouring tiles in a row


@dataclass
class Terminal:
    """A tile's met1 column for one net, and the height its own met1 spans there."""

    net: str
    x0: float
    x1: float
    y0: float
    y1: float


@dataclass
class Tile:
    """One device (or a chain of them) drawn at the origin, with its terminal columns.

    The drawing's width and height bound every shape, implants included.
    `well` is "n" where the tile must sit in an n-well.
    """

    drawing: Drawing
    terminals: list[Terminal]
    well: str = ""

    def nets(self) -> list[str]:
        return list(dict.fromkeys(terminal.net for terminal in self.terminals))


class LayoutError(ValueError):
    """A size that the kit cannot draw, or a drawing that breaks its own plan."""


NWELL_ENCLOSE = 0.18    # n-well around p+ diffusion and n-tap
NWELL_TO_NDIFF = 0.34


TRACK = 0.4
TRACK_PITCH = 0.6


def join_columns(drawing: Drawing, columns: list[Terminal], y: float) -> None:
    """A met2 track at height y across columns of one net, with a via1 on each."""
    x0 = min(column.x0 for column in columns)
    x1 = max(column.x1 for column in columns)
    drawing.add("met2", x0, y - TRACK / 2, x1, y + TRACK / 2, columns[0].net)
    for column in columns:
        centre = (column.x0 + column.x1) / 2
        via_on(drawing, snap(centre - VIA / 2), snap(y - VIA / 2), column.net)


def device_cell(tile: Tile, name: str, bulk: str = "B", space: float = 0.6) -> Drawing:
    """One tile alone, each terminal labelled on its met1 column, inside its bulk's tap ring.

    Columns of one net are joined by a met2 track above the tile, and columns
    of the bulk's net run down into the ring. A tile on the substrate gets a
    p-tap ring; one that needs an n-well gets the well and an n-tap ring inside it.
    """
    inner = Drawing(f"{name}_inner")
    inner.place(tile.drawing, 0, 0)
    inner.width = tile.drawing.width
    nets = tile.nets()
    shared = [net for net in nets if len([t for t in tile.terminals if t.net == net]) > 1]
    tracks = {net: snap(tile.drawing.height + space + k * TRACK_PITCH + TRACK / 2) for k, net in enumerate(shared)}
    inner.height = snap(max([tile.drawing.height] + [y + TRACK / 2 for y in tracks.values()]))
    for terminal in tile.terminals:
        bottom = -space - RING / 2 if terminal.net == bulk else terminal.y0
        top = tracks[terminal.net] + TRACK / 2 if terminal.net in tracks else terminal.y1
        inner.add("met1", terminal.x0, bottom, terminal.x1, top, terminal.net)
    for net, y in tracks.items():
        join_columns(inner, [t for t in tile.terminals if t.net == net], y)
    for net in nets:
        if net == bulk:
            continue
        first = next(t for t in tile.terminals if t.net == net)
        inner.pin(net, "met1", first.x0, first.y0, first.x1, first.y1)
    if tile.well != "n":
        return ringed(inner, name, space=space, net=bulk)
    drawing = Drawing(name)
    origin = snap(NWELL_ENCLOSE + RING + space)
    drawing.place(inner, origin, origin)
    drawing.pins.extend(Pin(p.name, p.layer, p.x0 + origin, p.y0 + origin, p.x1 + origin, p.y1 + origin, p.use)
                        for p in inner.pins)
    ring = (snap(NWELL_ENCLOSE + RING), snap(NWELL_ENCLOSE + RING))
    far = (snap(origin + inner.width + space), snap(origin + inner.height + space))
    guard_ring(drawing, ring[0], ring[1], far[0], far[1], bulk, implant="nsdm")
    drawing.width = snap(far[0] + RING + NWELL_ENCLOSE)
    drawing.height = snap(far[1] + RING + NWELL_ENCLOSE)
    drawing.add("nwell", 0, 0, drawing.width, drawing.height, bulk)
    x0, y0, x1, y1 = ring[0] - RING, ring[1] - RING, far[0] + RING, far[1] + RING
    for side in ((x0, y0, x1, ring[1]), (x0, far[1], x1, y1), (x0, ring[1], ring[0], far[1]), (far[0], ring[1], x1, far[1])):
        drawing.pins.append(Pin(bulk, "met1", *side, "POWER"))
    return drawing


# arguments of the generators

def _length(device: str, name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{device} {name} {value!r} is not a length in um")
    return float(value)


def _whole(device: str, name: str, value: object) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{device} {name} {value!r} is not a whole number of at least 1")
    return value


def _net(role: str, value: object) -> str:
    if not isinstance(value, str) or not value or any(c.isspace() for c in value):
        raise LayoutError(f"{role} net {value!r} is not a net name")
    return value


# fingered transistors

GATE_CONTACT_TO_DIFF = 0.25   # keeps the gate column clear of the end strip's column
GATE_BAR_SPACE = 0.16         # poly contact to p+ diffusion (licon.9 with psdm.5a)
DUMMY_HEAD_SPACE = 0.25
GATE_PAD_EXTENSION = 0.09     # li1 pad wide enough for the least li1 area
IMPLANTS = {"nfet_01v8_lvt": "nsdm", "pfet_01v8_lvt": "psdm"}
WELLS = {"nfet_01v8_lvt": "", "pfet_01v8_lvt": "n"}


@functools.cache
def kit() -> Kit:
    return Kit.load()


def check_mosfet(kind: str, w: float, l: float, fingers: int) -> None:
    """The kit's bins hold the device, and each finger is at least the narrowest diffusion they allow."""
    if kind not in IMPLANTS:
        raise LayoutError(f"no generator draws {kind!r}; known kinds are {', '.join(IMPLANTS)}")
    _whole(kind, "fingers", fingers)
    _length(kind, "W", w), _length(kind, "L", l)
    try:
        kit().check_size(kind, w, l)
    except KitError as error:
        raise LayoutError(str(error)) from None
    narrowest = min(item.wmin for item in kit().bins[kind])
    if w / fingers < narrowest * (1 - 1e-9):
        raise LayoutError(f"{kind} fingers of {w / fingers:g} um are under the kit's least width of {narrowest:g} um")


def _column(centre: float, net: str, y0: float, y1: float) -> Terminal:
    return Terminal(net, snap(centre - STRIPE / 2), snap(centre + STRIPE / 2), snap(y0), snap(y1))


def finger_edges(x0: float, fingers: int, l: float) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """x spans of the strips and of the gates from x0: END strips at the ends, INNER strips between gates,
    the lengths that diffusion.fingered takes for the junctions."""
    strips, gates, x = [], [], x0
    for k in range(fingers):
        strips.append((x, snap(x + (END if k == 0 else INNER))))
        x = strips[-1][1]
        gates.append((x, snap(x + l)))
        x = gates[-1][1]
    strips.append((x, snap(x + END)))
    return strips, gates


def bar_contact(drawing: Drawing, x: float, y: float, net: str) -> Terminal:
    """A contact on a gate bar, its lower left corner at (x, y), up through li1 to its column."""
    drawing.add("licon", x, y, x + CONTACT, y + CONTACT, net)
    drawing.add("npc", x - NPC_ENCLOSE_CONTACT, y - NPC_ENCLOSE_CONTACT, x + CONTACT + NPC_ENCLOSE_CONTACT,
                y + CONTACT + NPC_ENCLOSE_CONTACT)
    drawing.add("li1", x - GATE_PAD_EXTENSION, y, x + CONTACT + GATE_PAD_EXTENSION, y + CONTACT, net)
    mcon_on(drawing, x, y, net)
    return _column(x + CONTACT / 2, net, y - MET1_ENCLOSE_MCON, y + CONTACT + MET1_ENCLOSE_MCON)


def finger_tile(kind: str, finger_w: float, l: float, strips: list[str], gates: list[str],
                gate_over: int | None = None) -> Tile:
    """Gates side by side in one diffusion, each strip between them on its own net.

    A gate whose net equals both strips beside it is a dummy, tied to them in li1
    above the diffusion. The other gates share one net on a poly bar below the
    diffusion, reached at the left end or, with gate_over, under that gate.
    """
    if len(strips) != len(gates) + 1:
        raise LayoutError(f"{len(gates)} gates need {len(gates) + 1} strips, not {len(strips)}")
    check_mosfet(kind, finger_w * len(gates), l, len(gates))
    dummy = [gates[k] == strips[k] == strips[k + 1] for k in range(len(gates))]
    main = [k for k in range(len(gates)) if not dummy[k]]
    if len({gates[k] for k in main}) > 1:
        raise LayoutError(f"the live gates must share one net, not {sorted({gates[k] for k in main})}")
    if main and gate_over is None and main[0] != 0:
        raise LayoutError("a gate reached from the left end needs a live first gate")
    if gate_over is not None and gate_over not in main:
        raise LayoutError(f"gate {gate_over} is not a live gate")
    if gate_over is not None and l + INNER - STRIPE < STRIPE + 2 * STRIPE_SPACE:
        raise LayoutError(f"a gate column over a gate needs L of at least "
                          f"{STRIPE * 2 + 2 * STRIPE_SPACE - INNER:.2f} um, not {l:g}")

    drawing = Drawing(f"{kind}_tile")
    reached_from_left = bool(main) and gate_over is None
    left_margin = GATE_CONTACT_TO_DIFF + CONTACT + POLY_ENCLOSE_CONTACT if reached_from_left else 0.0
    x0 = snap(max(IMPLANT_ENCLOSE, LVT_ENCLOSE_GATE, left_margin + NPC_ENCLOSE_CONTACT))
    bar_y0 = snap(max(LVT_ENCLOSE_GATE, NPC_ENCLOSE_CONTACT))
    bar_y1 = snap(bar_y0 + CONTACT + 2 * POLY_ENCLOSE_CONTACT)
    diff_y0 = snap(bar_y1 + GATE_BAR_SPACE)
    diff_y1 = snap(diff_y0 + finger_w)

    strip_edges, gate_edges = finger_edges(x0, len(gates), l)
    diff_x1 = strip_edges[-1][1]
    drawing.add("diff", x0, diff_y0, diff_x1, diff_y1)

    # poly: live gates down to the bar, dummies up to their heads
    head_y0 = snap(diff_y1 + DUMMY_HEAD_SPACE)
    head_y1 = snap(head_y0 + CONTACT + 2 * POLY_ENCLOSE_CONTACT)
    top = diff_y1 + POLY_ENDCAP
    for k, (g0, g1) in enumerate(gate_edges):
        if dummy[k]:
            drawing.add("poly", g0, diff_y0 - POLY_ENDCAP, g1, head_y1)
            top = max(top, head_y1)
        else:
            drawing.add("poly", g0, bar_y0, g1, diff_y1 + POLY_ENDCAP)
    terminals = []
    live = [gate_edges[k] for k in main]
    if not main:
        pass
    elif gate_over is None:
        contact_x = snap(x0 - GATE_CONTACT_TO_DIFF - CONTACT)
        drawing.add("poly", contact_x - POLY_ENCLOSE_CONTACT, bar_y0, live[-1][1], bar_y1)
    else:
        g0, g1 = gate_edges[gate_over]
        contact_x = snap((g0 + g1) / 2 - CONTACT / 2)
        drawing.add("poly", live[0][0], bar_y0, live[-1][1], bar_y1)
    if main:
        terminals.append(bar_contact(drawing, contact_x, snap(bar_y0 + POLY_ENCLOSE_CONTACT), gates[main[0]]))

    # strips: a contact column in li1, an mcon at each end of it into the strip's column
    rows = contact_row(finger_w, DIFF_ENCLOSE_CONTACT)
    for k, (s0, s1) in enumerate(strip_edges):
        cx = s0 + (DIFF_ENCLOSE_CONTACT if k == 0 else CONTACT_TO_GATE)
        net = strips[k]
        for edge in rows:
            drawing.add("licon", cx, diff_y0 + edge, cx + CONTACT, diff_y0 + edge + CONTACT, net)
        li_y0 = diff_y0 + rows[0] - LI_ENCLOSE_CONTACT
        li_y1 = diff_y0 + rows[-1] + CONTACT + LI_ENCLOSE_CONTACT
        heads = [j for j in (k - 1, k) if 0 <= j < len(gates) and dummy[j]]
        if heads:
            li_y1 = head_y1 - POLY_ENCLOSE_CONTACT
        drawing.add("li1", cx, li_y0, cx + CONTACT, li_y1, net)
        for y in {snap(diff_y0 + rows[0]), snap(diff_y0 + rows[-1])}:
            mcon_on(drawing, cx, y, net)
        terminals.append(_column(cx + CONTACT / 2, net, diff_y0 + rows[0] - MET1_ENCLOSE_MCON,
                                 diff_y0 + rows[-1] + CONTACT + MET1_ENCLOSE_MCON))

    # dummy heads, joined in li1 to the strips beside them
    for k, (g0, g1) in enumerate(gate_edges):
        if not dummy[k]:
            continue
        hx = snap((g0 + g1) / 2 - CONTACT / 2)
        hy = snap(head_y0 + POLY_ENCLOSE_CONTACT)
        drawing.add("licon", hx, hy, hx + CONTACT, hy + CONTACT, gates[k])
        drawing.add("npc", hx - NPC_ENCLOSE_CONTACT, hy - NPC_ENCLOSE_CONTACT, hx + CONTACT + NPC_ENCLOSE_CONTACT,
                    hy + CONTACT + NPC_ENCLOSE_CONTACT)
        left = strip_edges[k][0] + (DIFF_ENCLOSE_CONTACT if k == 0 else CONTACT_TO_GATE)
        right = strip_edges[k + 1][0] + CONTACT_TO_GATE + CONTACT
        drawing.add("li1", left, hy, right, hy + CONTACT, gates[k])

    # implants
    implant = IMPLANTS[kind]
    drawing.add(implant, x0 - IMPLANT_ENCLOSE, diff_y0 - IMPLANT_ENCLOSE, diff_x1 + IMPLANT_ENCLOSE,
                diff_y1 + IMPLANT_ENCLOSE)
    drawing.add("lvtn", gate_edges[0][0] - LVT_ENCLOSE_GATE, diff_y0 - LVT_ENCLOSE_GATE,
                gate_edges[-1][1] + LVT_ENCLOSE_GATE, diff_y1 + LVT_ENCLOSE_GATE)
    drawing.width = snap(diff_x1 + max(IMPLANT_ENCLOSE, LVT_ENCLOSE_GATE))
    drawing.height = snap(max(top, diff_y1 + LVT_ENCLOSE_GATE))
    return Tile(drawing, terminals, WELLS[kind])


def device_strips(device: Mosfet, drain: str, source: str) -> list[str]:
    """Strip nets of a device fingered as the netlist's junctions assume."""
    fingers = device.fingers
    if device.drain_inner and fingers % 2:
        raise LayoutError(f"{device.name}: a drain on the inner strips needs an even finger count")
    if fingers % 2:
        return [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    outer, inner = (source, drain) if device.drain_inner else (drain, source)
    return [outer if k % 2 == 0 else inner for k in range(fingers + 1)]


def mosfet_tile(device: Mosfet, drain: str, gate: str, source: str) -> Tile:
    """A sized transistor in its own diffusion, fingered as its junctions assume."""
    strips = device_strips(device, drain, source)
    return finger_tile(device.kind, device.finger_w, device.l, strips, [gate] * device.fingers)


# res_xhigh_po chains
# rules of the p+ poly resistor (um)
SLOT_WIDTH = 0.19           # licon.1b
SLOT_LENGTH = 2.0           # licon.1c
SLOT_SPACE = 0.51           # licon.2c
POLY_ENCLOSE_SLOT = 0.08    # licon.8a
RESISTOR_SPACE = 0.21       # poly.2
URPM_ENCLOSE = 0.2          # rpm.3
URPM_SPACE = 0.84           # urpm.2
PSDM_ENCLOSE = 0.11         # rpm.4
NPC_ENCLOSE = 0.095         # rpm.5, and npc.5 allows no more over the slots
LI_WIDTH = 0.17             # li.1
BODY_MIN_WIDTH = 0.35       # P+ poly.1a

# Magic reads the body 0.08 um short at each end and adds the 0.16 um back to l, but
# checks the shortened body against P+ poly.1a, so the kit's own lmin of 0.5 um fails
BODY_SHRINK = 0.16
MIN_BODY = snap(BODY_MIN_WIDTH + BODY_SHRINK)

# the slot's inner edge is the body's end, so the head is a slot and its outer enclosure
XHIGH_HEAD = snap(SLOT_LENGTH + POLY_ENCLOSE_SLOT)

# a row leaves TILE_GAP between tiles; the rest of the urpm spacing to a like tile is kept inside the box
MARGIN = snap(URPM_ENCLOSE + max(0.0, (URPM_SPACE - TILE_GAP) / 2))


@functools.cache
def fixed_widths() -> tuple[float, ...]:
    return kit().resistors().xhigh_widths


def checked_size(w: float, l: float, segments: int) -> tuple[float, float]:
    """The drawn width and body length for a requested size, or LayoutError."""
    w, l = _length("res_xhigh_po", "w", w), _length("res_xhigh_po", "l", l)
    _whole("res_xhigh_po", "segments", segments)
    widths = fixed_widths()
    width = next((width for width in widths if math.isclose(w, width, rel_tol=0, abs_tol=1e-9)), None)
    if width is None:
        allowed = ", ".join(f"{width:g}" for width in widths)
        raise LayoutError(f"res_xhigh_po w {w:g} um is not one of the kit's fixed widths {allowed} um")
    if l < MIN_BODY - 1e-9:
        raise LayoutError(f"res_xhigh_po body l {l:g} um is under the shortest body of {MIN_BODY:g} um")
    return width, snap(l)


def _sides(segments: int) -> list[str]:
    """Side of each chain segment's upper end, bottom segment first; the top segment enters on the left."""
    return ["left" if (segments - index) % 2 == 0 else "right" for index in range(1, segments + 1)]


def xhigh_chain(w: float, l: float, segments: int, top: str, bottom: str, dummy: str = "VSS") -> Tile:
    width, length = checked_size(w, l, segments)
    top, bottom, dummy = _net("top", top), _net("bottom", bottom), _net("dummy", dummy)
    if top == bottom:
        raise LayoutError(f"the chain's ends are both on {top}")

    # rows from the bottom: dummy, segments 1 to N, dummy
    rows = segments + 2
    pitch = snap(width + RESISTOR_SPACE)
    row_y = [snap(MARGIN + row * pitch) for row in range(rows)]
    left = (MARGIN, snap(MARGIN + XHIGH_HEAD))
    body = (left[1], snap(left[1] + length))
    right = (body[1], snap(body[1] + XHIGH_HEAD))
    heads = {"left": left, "right": right}

    drawing = Drawing("xhigh_chain")
    drawing.width = snap(right[1] + MARGIN)
    drawing.height = snap(row_y[-1] + width + MARGIN)

    # net of every head
    upper = _sides(segments)
    nets = {(0, "left"): dummy, (0, "right"): dummy, (rows - 1, "left"): dummy, (rows - 1, "right"): dummy}
    for index, side in enumerate(upper, start=1):
        lower_side = "right" if side == "left" else "left"
        nets[(index, side)] = top if index == segments else f"{top}_{segments - index}"
        nets[(index, lower_side)] = bottom if index == 1 else f"{top}_{segments - index + 1}"

    # poly, body marker, slots and li1 over each head
    slots = contact_row(width, POLY_ENCLOSE_SLOT, SLOT_WIDTH, SLOT_SPACE)
    for row, y in enumerate(row_y):
        drawing.add("poly", left[0], y, right[1], y + width)
        drawing.add("poly_rs", body[0], y, body[1], y + width)
        for side, (x0, x1) in heads.items():
            net = nets[(row, side)]
            slot_x = x0 + POLY_ENCLOSE_SLOT if side == "left" else x0
            for edge in slots:
                drawing.add("licon", slot_x, y + edge, slot_x + SLOT_LENGTH, y + edge + SLOT_WIDTH, net)
            drawing.add("li1", x0, y, x1, y + width, net)

    # joints at alternating ends
    for index in range(1, segments):
        side = upper[index - 1]
        x0, x1 = heads[side]
        drawing.add("li1", x0, row_y[index], x1, row_y[index + 1] + width, nets[(index, side)])

    # each dummy's heads tied by a strap along its outer side
    drawing.add("li1", left[0], row_y[0] - LI_WIDTH, right[1], row_y[0], dummy)
    drawing.add("li1", left[0], row_y[-1] + width, right[1], row_y[-1] + width + LI_WIDTH, dummy)

    # columns over the heads, each with mcons on the heads of its own net
    ends = {top: "left", bottom: "right" if segments % 2 else "left"}
    ends.setdefault(dummy, "right")
    terminals = []
    for side, (x0, x1) in heads.items():
        here = [net for net, end in ends.items() if end == side]
        span = len(here) * STRIPE + (len(here) - 1) * STRIPE_SPACE
        x = snap((x0 + x1 - span) / 2)
        for net in here:
            terminals.append(Terminal(net, x, snap(x + STRIPE), 0.0, drawing.height))
            drawing.add("met1", x, 0.0, x + STRIPE, drawing.height, net)
            for row, y in enumerate(row_y):
                if nets[(row, side)] == net:
                    mcon_on(drawing, snap(x + (STRIPE - MCON) / 2), snap(y + (width - MCON) / 2), net)
            x = snap(x + STRIPE + STRIPE_SPACE)

    # implant, nitride cut and resistor implant over the whole stack
    stack = (left[0], row_y[0], right[1], row_y[-1] + width)
    for layer, enclose in (("psdm", PSDM_ENCLOSE), ("npc", NPC_ENCLOSE), ("urpm", URPM_ENCLOSE)):
        drawing.add(layer, stack[0] - enclose, stack[1] - enclose, stack[2] + enclose, stack[3] + enclose)
    return Tile(drawing, terminals)


def drawn_bodies(drawing: Drawing) -> list[tuple[float, float]]:
    """(w, l) of every resistor body, bottom first: the poly under each body marker."""
    polys = [rect for rect in drawing.rects if rect.layer == "poly"]
    bodies = []
    for marker in sorted((rect for rect in drawing.rects if rect.layer == "poly_rs"), key=lambda rect: (rect.y0, rect.x0)):
        for poly in polys:
            x0, x1 = max(marker.x0, poly.x0), min(marker.x1, poly.x1)
            y0, y1 = max(marker.y0, poly.y0), min(marker.y1, poly.y1)
            if x1 > x0 and y1 > y0:
                bodies.append((round(snap(y1 - y0), 3), round(snap(x1 - x0), 3)))
    return bodies


# res_generic_nd trims
TRIM_W_MIN = 0.42      # kit's wmin for res_generic_nd
PIECE_MIN = 2.10       # kit's lmin for res_generic_nd
DIFF_SPACE = 0.27      # difftap.3
BODY_TO_CONTACT = 0.06  # licon.5c, kept on the body's side too

# The diffusion between a contact and the marker is outside the model, so the
# head holds one contact column with no more than its enclosure on each side.
TRIM_HEAD = snap(DIFF_ENCLOSE_CONTACT + CONTACT + BODY_TO_CONTACT)


def _check(w, piece, count, top, bottom) -> None:
    _length("res_generic_nd", "w", w), _length("res_generic_nd", "piece", piece)
    _whole("res_generic_nd", "piece count", count)
    _net("top", top), _net("bottom", bottom)
    if w < TRIM_W_MIN - 1e-9:
        raise LayoutError(f"trim w {w} um is below the kit's res_generic_nd minimum of {TRIM_W_MIN} um")
    if piece < PIECE_MIN - 1e-9:
        raise LayoutError(f"trim piece {piece} um is below the kit's res_generic_nd minimum of {PIECE_MIN} um")
    for name, value in (("w", w), ("piece", piece)):
        if abs(value - snap(value)) > 1e-6:
            raise LayoutError(f"trim {name} {value} um is off the {GRID} um grid")
    if top == bottom:
        raise LayoutError(f"trim ends are both on net {top}")


def trim_tile(w: float, piece: float, count: int, top: str, bottom: str) -> Tile:
    """`count` horizontal pieces stacked upwards, joined at alternate ends, from `top` down to `bottom`.

    The bottom piece's left end is `bottom` and its right end goes up to the
    next piece; the free end of the top piece is `top`. Every piece keeps its
    own DIFFRES marker of exactly w by piece, which Magic takes as l and w.
    """
    _check(w, piece, count, top, bottom)
    w, piece = snap(w), snap(piece)
    drawing = Drawing("trim")
    pitch = snap(w + DIFF_SPACE)
    length = snap(2 * TRIM_HEAD + piece)
    contacts = contact_row(w, DIFF_ENCLOSE_CONTACT)
    ends = {"left": DIFF_ENCLOSE_CONTACT, "right": snap(length - DIFF_ENCLOSE_CONTACT - CONTACT)}

    def pad(k: int, side: str) -> tuple[float, float, float, float]:
        """li1 over one head's contacts."""
        x, y = ends[side], k * pitch
        return (x - LI_ENCLOSE_CONTACT, y + contacts[0] - LI_ENCLOSE_CONTACT,
                x + CONTACT + LI_ENCLOSE_CONTACT, y + contacts[-1] + CONTACT + LI_ENCLOSE_CONTACT)

    # pieces
    for k in range(count):
        y = k * pitch
        drawing.add("diff", 0, y, length, y + w)
        drawing.add("diffres", TRIM_HEAD, y, TRIM_HEAD + piece, y + w)
        for x in ends.values():
            for edge in contacts:
                drawing.add("licon", x, y + edge, x + CONTACT, y + edge + CONTACT)
    drawing.add("nsdm", -IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE, length + IMPLANT_ENCLOSE,
                (count - 1) * pitch + w + IMPLANT_ENCLOSE)

    # joins, right above even pieces and left above odd ones
    for k in range(count - 1):
        side = "right" if k % 2 == 0 else "left"
        low, high = pad(k, side), pad(k + 1, side)
        drawing.add("li1", low[0], low[1], high[2], high[3])

    # ends, each under a met1 column centred on its mcon; with an even count
    # both ends are on the left, and the top one runs out to a column of its own
    free = [(bottom, 0, "left"), (top, count - 1, "right" if count % 2 else "outer")]
    terminals = []
    for net, k, side in free:
        centre_y = k * pitch + w / 2
        if side == "outer":
            x0 = snap(ends["left"] + CONTACT / 2 - STRIPE / 2 - STRIPE_SPACE - STRIPE)
            head = pad(k, "left")
            drawing.add("li1", x0, head[1], head[2], head[3], net)
        else:
            x0 = snap(ends[side] + CONTACT / 2 - STRIPE / 2)
            drawing.add("li1", *pad(k, side), net)
        mcon_x, mcon_y = snap(x0 + (STRIPE - MCON) / 2), snap(centre_y - MCON / 2)
        mcon_on(drawing, mcon_x, mcon_y, net)
        y0, y1 = mcon_y - MET1_ENCLOSE_MCON, mcon_y + MCON + MET1_ENCLOSE_MCON
        drawing.add("met1", x0, y0, x0 + STRIPE, y1, net)
        terminals.append(Terminal(net, x0, snap(x0 + STRIPE), snap(y0), snap(y1)))

    return _at_origin(drawing, terminals)


def _at_origin(drawing: Drawing, terminals: list[Terminal]) -> Tile:
    """Moves the drawing so that its shapes' box starts at the origin."""
    x0 = min(rect.x0 for rect in drawing.rects)
    y0 = min(rect.y0 for rect in drawing.rects)
    moved = Drawing(drawing.name)
    moved.place(drawing, -x0, -y0)
    for rect in moved.rects:
        rect.x0, rect.y0, rect.x1, rect.y1 = snap(rect.x0), snap(rect.y0), snap(rect.x1), snap(rect.y1)
    moved.width = snap(max(rect.x1 for rect in moved.rects))
    moved.height = snap(max(rect.y1 for rect in moved.rects))
    shifted = [Terminal(t.net, snap(t.x0 - x0), snap(t.x1 - x0), snap(t.y0 - y0), snap(t.y1 - y0)) for t in terminals]
    return Tile(moved, shifted)


def drawn_trim(drawing: Drawing) -> tuple[float, int]:
    """Summed body length and count of the drawing's res_generic_nd pieces, from its shapes.

    A piece is a DIFFRES rectangle, and its length runs the way the diffusion
    goes on past both of its ends. Markers are taken as drawn, one to a piece.
    """
    diffusion = [rect for rect in drawing.rects if rect.layer == "diff"]

    def on_diffusion(x: float, y: float) -> bool:
        return any(rect.x0 < x < rect.x1 and rect.y0 < y < rect.y1 for rect in diffusion)

    total, count = 0.0, 0
    for marker in (rect for rect in drawing.rects if rect.layer == "diffres"):
        middle_x, middle_y = (marker.x0 + marker.x1) / 2, (marker.y0 + marker.y1) / 2
        across = on_diffusion(marker.x0 - GRID / 2, middle_y) and on_diffusion(marker.x1 + GRID / 2, middle_y)
        along = on_diffusion(middle_x, marker.y0 - GRID / 2) and on_diffusion(middle_x, marker.y1 + GRID / 2)
        if across == along:
            raise LayoutError(f"the DIFFRES marker at ({marker.x0}, {marker.y0}) is not a straight piece between two heads")
        total += marker.x1 - marker.x0 if across else marker.y1 - marker.y0
        count += 1
    return snap(total), count


# cap_mim_m3_1 arrays
# kit rules (um)
CAPM_SPACE = 0.84               # capm.2a
MET3_ENCLOSE_CAPM = 0.14        # capm.3
CAPM_ENCLOSE_VIA3 = 0.14        # capm.4
CAPM_TO_MET3 = 1.34             # capm.11 in Magic, capm.2b_a in KLayout (1.2 from the plate)
VIA3 = 0.20                     # via3.1, via3.1_b
VIA3_SPACE = 0.20               # via3.2
MET3_ENCLOSE_VIA3 = 0.09        # via3.5
MET4_ENCLOSE_VIA3 = 0.065       # m4.3

# The model's w and l range (2 to 30 um, as the kit's device parameters give
# it) lies inside capm.1 (1 um wide), so it is the limit that binds.
MIM_MIN = 2.0
MIM_MAX = 30.0

LANDING = snap(VIA3 + 2 * MET3_ENCLOSE_VIA3)


@dataclass
class MimArray:
    """A drawn MIM array with its met3 bottom plate and the met3 landing of its top plates."""

    drawing: Drawing
    bottom_plate: Rect
    top_landing: Rect


def _side(name: str, value: object) -> float:
    value = _length("cap_mim_m3_1", name, value)
    if value < MIM_MIN or value > MIM_MAX:
        raise LayoutError(f"MIM {name} of {value:g} um is outside the model's range of {MIM_MIN:g} to {MIM_MAX:g} um")
    if abs(value - snap(value)) > 1e-9:
        raise LayoutError(f"MIM {name} of {value:g} um is off the {GRID:g} um grid")
    return snap(value)


def _via3_grid(drawing: Drawing, x0: float, y0: float, x1: float, y1: float, enclose: float, net: str) -> None:
    for dy in contact_row(y1 - y0, enclose, VIA3, VIA3_SPACE):
        for dx in contact_row(x1 - x0, enclose, VIA3, VIA3_SPACE):
            drawing.add("via3", x0 + dx, y0 + dy, x0 + dx + VIA3, y0 + dy + VIA3, net)


def mim_array(w: float, l: float, columns: int, rows: int, top: str, bottom: str) -> MimArray:
    """`columns` by `rows` units of w (along x) by l (along y), each its own capm."""
    w, l = _side("w", w), _side("l", l)
    columns, rows = _whole("cap_mim_m3_1", "columns", columns), _whole("cap_mim_m3_1", "rows", rows)
    top, bottom = _net("top", top), _net("bottom", bottom)
    if top == bottom:
        raise LayoutError(f"MIM plates are both on {top}")

    drawing = Drawing("mim_array")
    plate_x1 = snap(2 * MET3_ENCLOSE_CAPM + columns * w + (columns - 1) * CAPM_SPACE)
    plate_y1 = snap(2 * MET3_ENCLOSE_CAPM + rows * l + (rows - 1) * CAPM_SPACE)
    plate = drawing.add("met3", 0, 0, plate_x1, plate_y1, bottom)

    # units, each filled with via3 up to met4
    for row in range(rows):
        for column in range(columns):
            x0 = snap(MET3_ENCLOSE_CAPM + column * (w + CAPM_SPACE))
            y0 = snap(MET3_ENCLOSE_CAPM + row * (l + CAPM_SPACE))
            drawing.add("capm", x0, y0, x0 + w, y0 + l, top)
            _via3_grid(drawing, x0, y0, x0 + w, y0 + l, CAPM_ENCLOSE_VIA3, top)

    # landing on the right, clear of every capm
    landing_x0 = snap(plate_x1 - MET3_ENCLOSE_CAPM + CAPM_TO_MET3)
    landing = drawing.add("met3", landing_x0, 0, landing_x0 + LANDING, plate_y1, top)
    _via3_grid(drawing, landing.x0, landing.y0, landing.x1, landing.y1, MET3_ENCLOSE_VIA3, top)

    # one met4 sheet over every cut
    cuts = [rect for rect in drawing.rects if rect.layer == "via3"]
    drawing.add("met4", min(cut.x0 for cut in cuts) - MET4_ENCLOSE_VIA3, min(cut.y0 for cut in cuts) - MET4_ENCLOSE_VIA3,
                max(cut.x1 for cut in cuts) + MET4_ENCLOSE_VIA3, max(cut.y1 for cut in cuts) + MET4_ENCLOSE_VIA3, top)

    drawing.width = max(rect.x1 for rect in drawing.rects)
    drawing.height = max(rect.y1 for rect in drawing.rects)
    return MimArray(drawing, plate, landing)


def drawn_units(drawing: Drawing) -> list[tuple[float, float]]:
    """(x, y) sizes of the drawing's capm shapes once merged, from the bottom left by rows."""
    shapes = [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in drawing.rects if rect.layer == "capm"]
    units = []
    for polygon in gdstk.boolean(shapes, [], "or", precision=1e-4):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > GRID ** 2:
            raise LayoutError(f"capm at ({x0:g}, {y0:g}) is not a rectangle")
        units.append((snap(y0), snap(x0), snap(x1 - x0), snap(y1 - y0)))
    return [(width, height) for _, _, width, height in sorted(units)]


# nfet_03v3_nvt
KIND = "nfet_03v3_nvt"

# thick-oxide and native rules (um)
HVI_ENCLOSE_DIFF = 0.185        # difftap.22 asks 0.18; Magic writes hvi 0.185 round MV diffusion
HVI_SPACE = 0.70                # hvi.2a, and hvi.5 to a thin-oxide n-well
HVNTM_ENCLOSE_DIFF = 0.185      # hvntm.3, as Magic writes it
LVTN_ENCLOSE_GATE = 0.18        # lvtn.4b
LVID_ENCLOSE_GATE = 0.10        # Magic writes the native marker 0.1 round the gate
MV_GATE_LENGTH = 0.50           # poly.13
MV_GATE_WIDTH = 0.42            # difftap.2
MV_DIFF_OVERHANG = 0.25         # poly.7
MV_CONTACT_TO_GATE = 0.055      # licon.11

# rows place neighbouring tiles TILE_GAP from the box; the thick oxide keeps the
# rest of hvi.2a inside the box, so a neighbour's n-well or thick oxide drawn
# up to its own box edge is still at hvi spacing
HVI_MARGIN = snap(HVI_SPACE - TILE_GAP)


def _limits() -> tuple[float, float, float, float]:
    """Shortest and longest L, narrowest and widest W over the kit's bins of the native device."""
    bins = kit().bins[KIND]
    return (min(b.lmin for b in bins), max(b.lmax for b in bins),
            min(b.wmin for b in bins), max(b.wmax for b in bins))


def least_width() -> float:
    return max(_limits()[2], MV_GATE_WIDTH)


def check_native(w: float, l: float, fingers: int) -> float:
    """The finger width of a size that the kit's bins, its 3.3 V rules and the widest finger allow."""
    w, l = _length(KIND, "w", w), _length(KIND, "l", l)
    _whole(KIND, "fingers", fingers)
    finger_w = w / fingers
    for name, value in (("L", l), ("finger width", finger_w)):
        if abs(value - snap(value)) > 1e-9:
            raise LayoutError(f"{KIND} {name} of {value:g} um is off the {GRID:g} um grid")

    # bins hold their lower edges and refuse their upper ones
    shortest, longest, narrowest, widest = _limits()
    shortest, narrowest = max(shortest, MV_GATE_LENGTH), max(narrowest, MV_GATE_WIDTH)
    low = 1 - EDGE_TOLERANCE
    if l < shortest * low:
        raise LayoutError(f"{KIND} L {l:g} um is under the least of {shortest:g} um")
    if l >= longest * low:
        raise LayoutError(f"{KIND} L {l:g} um is not under the kit's limit of {longest:g} um")
    if finger_w < narrowest * low:
        raise LayoutError(f"{KIND} fingers of {finger_w:g} um are under the least width of {narrowest:g} um")
    if finger_w > FINGER_W_MAX * (1 + EDGE_TOLERANCE):
        raise LayoutError(f"{KIND} fingers of {finger_w:g} um are over the widest finger of {FINGER_W_MAX:g} um")
    if w >= widest * low:
        raise LayoutError(f"{KIND} W {w:g} um is not under the kit's limit of {widest:g} um")
    try:
        kit().bin_for(KIND, w, l)
    except KitError as error:
        raise LayoutError(str(error)) from None
    return snap(finger_w)


def native_tile(w: float, l: float, drain: str, gate: str, source: str, fingers: int = 1) -> Tile:
    """nfet_03v3_nvt gates side by side on thick oxide, joined by a poly bar below the diffusion.

    The strips are END and INNER long and take their nets as diffusion.fingered
    assumes, so the netlist's junctions are the drawn ones. The gate is reached
    at the bar's left end, beyond the diffusion.
    """
    finger_w = check_native(w, l, fingers)
    l = snap(l)
    for role, net in (("drain", drain), ("gate", gate), ("source", source)):
        _net(role, net)
    if END < MV_DIFF_OVERHANG or CONTACT_TO_GATE < MV_CONTACT_TO_GATE:
        raise LayoutError(f"end strips of {END:g} um with contacts {CONTACT_TO_GATE:g} um from the gate break "
                          f"poly.7 ({MV_DIFF_OVERHANG:g} um) or licon.11 ({MV_CONTACT_TO_GATE:g} um)")
    strips = device_strips(Mosfet("native", KIND, w, l, fingers), drain, source)

    # the thick oxide's corner sits HVI_MARGIN inside the box; the gate contact's npc reaches furthest left
    drawing = Drawing(f"{KIND}_tile")
    hvi_x0 = hvi_y0 = HVI_MARGIN
    diff_x0 = snap(hvi_x0 + max(HVI_ENCLOSE_DIFF, GATE_CONTACT_TO_DIFF + CONTACT + NPC_ENCLOSE_CONTACT))
    contact_x = snap(diff_x0 - GATE_CONTACT_TO_DIFF - CONTACT)
    contact_y = snap(hvi_y0 + NPC_ENCLOSE_CONTACT)
    bar_y0 = snap(contact_y - POLY_ENCLOSE_CONTACT)
    bar_y1 = snap(contact_y + CONTACT + POLY_ENCLOSE_CONTACT)
    diff_y0 = snap(max(bar_y1 + GATE_BAR_SPACE, hvi_y0 + HVI_ENCLOSE_DIFF))
    diff_y1 = snap(diff_y0 + finger_w)

    strip_edges, gate_edges = finger_edges(diff_x0, fingers, l)
    diff_x1 = strip_edges[-1][1]
    drawing.add("diff", diff_x0, diff_y0, diff_x1, diff_y1)

    # gates and the bar, with the gate contact at the bar's left end
    for g0, g1 in gate_edges:
        drawing.add("poly", g0, bar_y0, g1, diff_y1 + POLY_ENDCAP)
    drawing.add("poly", contact_x - POLY_ENCLOSE_CONTACT, bar_y0, gate_edges[-1][1], bar_y1)
    terminals = [bar_contact(drawing, contact_x, contact_y, gate)]

    # strips: a contact column under li1, with mcons along it into the strip's column
    rows = contact_row(finger_w, DIFF_ENCLOSE_CONTACT)
    li_y0 = snap(min(diff_y0, diff_y0 + rows[0] - LI_ENCLOSE_CONTACT))
    li_y1 = snap(max(diff_y1, diff_y0 + rows[-1] + CONTACT + LI_ENCLOSE_CONTACT))
    cuts = contact_row(li_y1 - li_y0, 0.0, MCON, MCON_SPACE)
    for k, (s0, _) in enumerate(strip_edges):
        cx = snap(s0 + (DIFF_ENCLOSE_CONTACT if k == 0 else CONTACT_TO_GATE))
        net = strips[k]
        for edge in rows:
            drawing.add("licon", cx, diff_y0 + edge, cx + CONTACT, diff_y0 + edge + CONTACT, net)
        drawing.add("li1", cx, li_y0, cx + CONTACT, li_y1, net)
        for edge in cuts:
            mcon_on(drawing, cx, li_y0 + edge, net)
        terminals.append(_column(cx + CONTACT / 2, net, li_y0 + cuts[0] - MET1_ENCLOSE_MCON,
                                 li_y0 + cuts[-1] + MCON + MET1_ENCLOSE_MCON))

    # implants and markers
    gates_x0, gates_x1 = gate_edges[0][0], gate_edges[-1][1]
    hvi_x1, hvi_y1 = snap(diff_x1 + HVI_ENCLOSE_DIFF), snap(diff_y1 + HVI_ENCLOSE_DIFF)
    drawing.add("nsdm", diff_x0 - IMPLANT_ENCLOSE, diff_y0 - IMPLANT_ENCLOSE, diff_x1 + IMPLANT_ENCLOSE,
                diff_y1 + IMPLANT_ENCLOSE)
    drawing.add("hvntm", diff_x0 - HVNTM_ENCLOSE_DIFF, diff_y0 - HVNTM_ENCLOSE_DIFF, diff_x1 + HVNTM_ENCLOSE_DIFF,
                diff_y1 + HVNTM_ENCLOSE_DIFF)
    drawing.add("hvi", hvi_x0, hvi_y0, hvi_x1, hvi_y1)
    drawing.add("lvtn", gates_x0 - LVTN_ENCLOSE_GATE, diff_y0 - LVTN_ENCLOSE_GATE, gates_x1 + LVTN_ENCLOSE_GATE,
                diff_y1 + LVTN_ENCLOSE_GATE)
    drawing.add("lvid", gates_x0 - LVID_ENCLOSE_GATE, diff_y0 - LVID_ENCLOSE_GATE, gates_x1 + LVID_ENCLOSE_GATE,
                diff_y1 + LVID_ENCLOSE_GATE)
    drawing.width = snap(hvi_x1 + HVI_MARGIN)
    drawing.height = snap(hvi_y1 + HVI_MARGIN)
    return Tile(drawing, terminals)
