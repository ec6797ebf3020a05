import functools
import math
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import gdstk

from ..pdk import Kit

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
    instances: list[tuple["Drawing", float, float]] = field(default_factory=list)
    labels: list[tuple[str, str, float, float]] = field(default_factory=list)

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

    def refer(self, other: "Drawing", dx: float, dy: float) -> None:
        """`other` as a cell of its own, referenced at (dx, dy)."""
        self.instances.append((other, snap(dx), snap(dy)))

    def all_rects(self) -> list[Rect]:
        """Every shape, those of referenced cells moved into place."""
        found = list(self.rects)
        for other, dx, dy in self.instances:
            found += [rect.moved(dx, dy) for rect in other.all_rects()]
        return found

    def label(self, name: str, layer: str, x: float, y: float) -> None:
        """A net's name on metal, with no pin."""
        self.labels.append((name, layer, snap(x), snap(y)))

    def cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for name, layer, x, y in self.labels:
            number, datatype = LABEL[layer]
            cell.add(gdstk.Label(name, (x, y), layer=number, texttype=datatype))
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

    def cells(self) -> list[gdstk.Cell]:
        """This cell first, then every cell it references, each once."""
        top = self.cell()
        found = [top]
        for other, dx, dy in self.instances:
            below = other.cells()
            top.add(gdstk.Reference(below[0], (dx, dy)))
            found += [cell for cell in below if cell.name not in {known.name for known in found}]
        return found

    def write_gds(self, path: Path) -> None:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*self.cells())
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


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


@functools.cache
def kit() -> Kit:
    return Kit.load()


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
