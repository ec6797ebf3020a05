import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .blocks import MirrorArray
from .diffusion import CONTACT, CONTACT_TO_GATE, DIFF_ENCLOSE_CONTACT, END, INNER, Junctions, stacked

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
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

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
    count = max(1, math.floor((length - 2 * enclose + space) / (size + space)))
    span = count * size + (count - 1) * space
    start = (length - span) / 2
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


def guard_ring(drawing: Drawing, x0: float, y0: float, x1: float, y1: float, net: str = "VSS") -> None:
    """p+ tap ring whose inner edge is the box (x0, y0, x1, y1), with li1 and met1 over it."""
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
    drawing.add("psdm", outer[0] - IMPLANT_ENCLOSE, outer[1] - IMPLANT_ENCLOSE, outer[2] + IMPLANT_ENCLOSE, y0 + IMPLANT_ENCLOSE)
    drawing.add("psdm", outer[0] - IMPLANT_ENCLOSE, y1 - IMPLANT_ENCLOSE, outer[2] + IMPLANT_ENCLOSE, outer[3] + IMPLANT_ENCLOSE)
    drawing.add("psdm", outer[0] - IMPLANT_ENCLOSE, y0, x0 + IMPLANT_ENCLOSE, y1)
    drawing.add("psdm", x1 - IMPLANT_ENCLOSE, y0, outer[2] + IMPLANT_ENCLOSE, y1)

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


@dataclass
class Stack:
    """A mirror segment and its cascode in one diffusion: source at the bottom, drain at the top.

    The unit gate contact sits at the middle of the unit's length and the cascode
    gate contact beside the cascode, both to the right of the diffusion.
    """

    w: float
    unit_l: float
    cascode_l: float

    @property
    def unit_y(self) -> tuple[float, float]:
        return SOURCE_DRAIN, snap(SOURCE_DRAIN + self.unit_l)

    @property
    def cascode_y(self) -> tuple[float, float]:
        y0 = snap(self.unit_y[1] + STACK_GAP)
        return y0, snap(y0 + self.cascode_l)

    @property
    def height(self) -> float:
        return snap(max(self.cascode_y[1] + SOURCE_DRAIN, self.drain_contact_y + CONTACT + DIFF_ENCLOSE_CONTACT))

    @property
    def pad_x(self) -> float:
        return snap(self.w + POLY_CONTACT_TO_DIFF)

    @property
    def width(self) -> float:
        return snap(self.pad_x + CONTACT + POLY_ENCLOSE_CONTACT)

    @property
    def unit_pad_y(self) -> float:
        return snap(sum(self.unit_y) / 2)

    @property
    def cascode_pad_y(self) -> float:
        return snap(sum(self.cascode_y) / 2)

    @property
    def source_contact_y(self) -> float:
        return snap(SOURCE_DRAIN - CONTACT_TO_GATE - CONTACT)

    @property
    def drain_contact_y(self) -> float:
        # a cascode shorter than about 0.49 um would bring its met1 gate line
        # within met1 spacing of the drain's stub, so the drain contact moves out
        stub_below_contact = MCON / 2 + MET1_ENCLOSE_MCON - CONTACT / 2
        clear = GATE_LINE / 2 + MET1_SPACE + stub_below_contact - self.cascode_l / 2
        return snap(self.cascode_y[1] + max(CONTACT_TO_GATE, clear))

    def junctions(self) -> tuple[Junctions, Junctions]:
        """The segment's and the cascode's junctions, as drawn."""
        return stacked(self.w, self.unit_y[0], STACK_GAP, self.height - self.cascode_y[1])

    def draw(self, dummy: bool = False) -> Drawing:
        drawing = Drawing("stack")
        drawing.height, drawing.width = self.height, self.width
        drawing.add("diff", 0, 0, self.w, self.height)
        for y0, y1 in (self.unit_y, self.cascode_y):
            drawing.add("poly", -POLY_ENDCAP, y0, self.width, y1)
        unit_pad = gate_contact(drawing, self.pad_x, self.unit_pad_y)
        cascode_pad = gate_contact(drawing, self.pad_x, self.cascode_pad_y)
        sd_contacts(drawing, 0, self.w, self.source_contact_y)
        sd_contacts(drawing, 0, self.w, self.drain_contact_y)
        if dummy:
            middle = snap(self.unit_y[1] + (STACK_GAP - CONTACT) / 2)
            sd_contacts(drawing, 0, self.w, middle)
            drawing.add("li1", 0, self.source_contact_y, cascode_pad[2], self.drain_contact_y + CONTACT)
        return drawing


def mirror_pattern(outputs: int) -> tuple[list[str], list[str]]:
    """Two rows of segments, point-symmetric so every unit's centroid is the array's centre."""
    names = ["R"] + [str(k) for k in range(1, outputs + 1)]
    return names, names[::-1]


def draw_mirror_array(block: MirrorArray) -> Drawing:
    seg = block.segment
    stack = Stack(seg.w, seg.l, block.cascode.l)
    if block.segments != 2:
        raise ValueError("the mirror array is drawn with two segments a unit")
    top_row, bottom_row = mirror_pattern(block.outputs)
    columns = len(top_row) + 2
    pitch = snap(stack.width + 0.6)
    row_space = 0.9
    channel_tracks = ["R"] + [str(k) for k in range(1, block.outputs + 1)]
    track_pitch = 0.5
    channel = snap(len(channel_tracks) * track_pitch + 1.2)

    def net_of(label: str) -> str:
        return "IREF" if label == "R" else f"OUT{label}"

    # rows from the bottom: dummy, bottom (drains up), channel, top (drains down), dummy
    x_origin = 0.6
    rows_y = {}
    y = 0.0
    rows_y["dummy_bottom"] = y
    y = snap(y + stack.height + row_space)
    rows_y["bottom"] = y
    y = snap(y + stack.height)
    channel_y0 = y
    y = snap(y + channel)
    rows_y["top"] = y
    y = snap(y + stack.height + row_space)
    rows_y["dummy_top"] = y
    inner_height = snap(y + stack.height)
    inner_width = snap(x_origin + columns * pitch)

    inner = Drawing("mirror_core")
    inner.width, inner.height = inner_width, inner_height
    active = stack.draw()
    dummy = stack.draw(dummy=True)

    def column_x(c: int) -> float:
        return snap(x_origin + c * pitch)

    # stacks; the top rows are mirrored so their drains face the channel
    for row, flip in (("dummy_bottom", False), ("bottom", False), ("top", True), ("dummy_top", True)):
        for c in range(columns):
            is_dummy = row.startswith("dummy") or c in (0, columns - 1)
            inner.place(dummy if is_dummy else active, column_x(c), rows_y[row], flip)

    def row_y(row: str, local: float) -> float:
        flip = row in ("top", "dummy_top")
        return snap(rows_y[row] + (stack.height - local if flip else local))

    # sources: met1 strap on each row's source contacts, out to the ring on both sides
    strap = 0.4
    space = 1.2
    reach = space + RING / 2
    for row in rows_y:
        centre = row_y(row, stack.source_contact_y + CONTACT / 2)
        inner.add("met1", -reach, centre - strap / 2, inner_width + reach, centre + strap / 2, "VSS")
        inner.add("li1", -reach, centre - CONTACT / 2, inner_width + reach, centre + CONTACT / 2, "VSS")
        for c in range(columns):
            for edge in contact_row(seg.w, 0.0, MCON, MCON_SPACE)[:2]:
                mcon_on(inner, column_x(c) + edge, centre - MCON / 2, "VSS")

    # gate lines: unit gates (VG) and cascode gates (NCAS), met1 along each active row
    # both spines run over the left dummy column, which keeps every diffusion within
    # 15 um of the ring's sides (latch-up rule LU.2) without a tap inside the array
    spine_ncas = snap(column_x(0) + 0.2)
    spine_vg = snap(spine_ncas + 0.9)
    gate_line = GATE_LINE
    lines = {}
    for row in ("bottom", "top"):
        for net, local in (("IREF", stack.unit_pad_y), ("NCAS", stack.cascode_pad_y)):
            centre = row_y(row, local)
            left = spine_vg if net == "IREF" else spine_ncas
            inner.add("met1", left - 0.1, centre - gate_line / 2, column_x(columns - 2) + stack.width, centre + gate_line / 2, net)
            lines[(row, net)] = centre
            for c in range(1, columns - 1):
                mcon_on(inner, column_x(c) + stack.pad_x, centre - MCON / 2, net)

    # spines joining the two rows' gate lines in met2
    for net, x in (("IREF", spine_vg), ("NCAS", spine_ncas)):
        low, high = lines[("bottom", net)], lines[("top", net)]
        for centre in (low, high):
            via_on(inner, x, centre - VIA / 2, net)
        inner.add("met2", x - MET_ENCLOSE_VIA_SIDE, low, x + VIA + MET_ENCLOSE_VIA_SIDE, high, net)

    # channel: one met2 track a unit, reached by met1 stubs from both rows' drains
    track_y = {}
    for k, label in enumerate(channel_tracks):
        track_y[label] = snap(channel_y0 + 0.6 + k * track_pitch + WIRE / 2)
    drain_edges = contact_row(seg.w, DIFF_ENCLOSE_CONTACT)
    stub_x = {"top": drain_edges[0], "bottom": drain_edges[-1]}
    spans = {label: [] for label in channel_tracks}
    for row, labels in (("top", top_row), ("bottom", bottom_row)):
        drain_centre = row_y(row, stack.drain_contact_y + CONTACT / 2)
        for c, label in enumerate(labels, start=1):
            x = snap(column_x(c) + stub_x[row])
            net = net_of(label)
            mcon_on(inner, x, drain_centre - MCON / 2, net)
            target = track_y[label]
            toward = 1 if target > drain_centre else -1
            near = drain_centre - toward * (MCON / 2 + MET1_ENCLOSE_MCON)
            far = target + toward * (VIA / 2 + MET_ENCLOSE_VIA)
            inner.add("met1", x - 0.045, near, x + MCON + 0.045, far, net)
            via_on(inner, x + (MCON - VIA) / 2, target - VIA / 2, net)
            spans[label].append(x + (MCON - VIA) / 2)
    for label, xs in spans.items():
        net = net_of(label)
        left = spine_vg if label == "R" else min(xs)
        inner.add("met2", left - MET_ENCLOSE_VIA_SIDE, track_y[label] - WIRE / 2, inner_width + ring_offset(space), track_y[label] + WIRE / 2, net)

    # implants over every device
    inner.add("nsdm", column_x(0) - IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE, column_x(columns - 1) + seg.w + IMPLANT_ENCLOSE, inner_height + IMPLANT_ENCLOSE)
    inner.add("lvtn", column_x(0) - POLY_ENDCAP - LVT_ENCLOSE_GATE, -LVT_ENCLOSE_GATE,
              column_x(columns - 1) + stack.width, inner_height + LVT_ENCLOSE_GATE)

    drawing = ringed(inner, "mirror_array", space=space)
    offset = ring_offset(space)

    # pins: outputs and reference on the right edge, cascode gate on the left, all met2
    for label in channel_tracks:
        y = track_y[label] + offset
        drawing.pin(net_of(label), "met2", drawing.width - 0.5, y - WIRE / 2, drawing.width, y + WIRE / 2)
    y = snap(channel_y0 + channel / 2 + offset)
    drawing.add("met2", 0, y - WIRE / 2, spine_ncas + offset + VIA, y + WIRE / 2, "NCAS")
    drawing.pin("NCAS", "met2", 0, y - WIRE / 2, 0.5, y + WIRE / 2)
    return drawing


def implants(drawing: Drawing, x0: float, y0: float, x1: float, y1: float, gate_x0: float, gate_x1: float) -> None:
    """n+ implant over the diffusion box and low-Vt implant over its gates."""
    drawing.add("nsdm", x0 - IMPLANT_ENCLOSE, y0 - IMPLANT_ENCLOSE, x1 + IMPLANT_ENCLOSE, y1 + IMPLANT_ENCLOSE)
    drawing.add("lvtn", gate_x0 - LVT_ENCLOSE_GATE, y0 - LVT_ENCLOSE_GATE, gate_x1 + LVT_ENCLOSE_GATE, y1 + LVT_ENCLOSE_GATE)


def stack_cell(stack: Stack, name: str) -> Drawing:
    """One stack alone in a ring, with li1 pins S, G, C (cascode gate) and D."""
    inner = stack.draw()
    implants(inner, 0, 0, stack.w, stack.height, -POLY_ENDCAP, stack.width)
    lic = contact_row(stack.w, DIFF_ENCLOSE_CONTACT)
    li_x0, li_x1 = lic[0] - LI_ENCLOSE_CONTACT, lic[-1] + CONTACT + LI_ENCLOSE_CONTACT
    for net, y in (("S", stack.source_contact_y), ("D", stack.drain_contact_y)):
        inner.pins.append(Pin(net, "li1", li_x0, y, li_x1, y + CONTACT))
    for net, y in (("G", stack.unit_pad_y), ("C", stack.cascode_pad_y)):
        inner.pins.append(Pin(net, "li1", stack.pad_x - LI_ENCLOSE_CONTACT, y - CONTACT / 2 - 0.04,
                              stack.pad_x + CONTACT + LI_ENCLOSE_CONTACT, y + CONTACT / 2 + 0.04))
    return ringed(inner, name)


def nfet_cell(nfet: Nfet, name: str) -> Drawing:
    """One multi-finger nfet alone in a ring (the ring is its bulk, VSS)."""
    return ringed(nfet.draw(("D", "G", "S")), name)
