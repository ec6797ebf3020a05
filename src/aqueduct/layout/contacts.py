import math
from collections.abc import Callable

import gdstk

from ..diffusion import CONTACT, DIFF_ENCLOSE_CONTACT
from .primitives import (
    CONTACT_SPACE, IMPLANT_ENCLOSE, LI_ENCLOSE_CONTACT, MCON, MCON_SPACE, MET_ENCLOSE_VIA, MET_ENCLOSE_VIA_SIDE,
    NPC_ENCLOSE_CONTACT, TAP_ENCLOSE_CONTACT, VIA, Drawing, Pin, Terminal, Tile, snap,
)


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


def pour(drawing: Drawing, layer: str, box: tuple[float, float, float, float], keepouts: list[tuple[float, float, float, float]],
         gap: float, net: str, tie: Callable[[Drawing, float, float, str], None] | None = None) -> None:
    """Fill `box` with `net` on `layer`, `gap` clear of every keep-out, as rectangles.

    The keep-outs can cut the fill into islands, so `tie` is called at the
    middle of each island's largest rectangle to join it to the layer below.
    """
    expanded = [gdstk.rectangle((x0 - gap, y0 - gap), (x1 + gap, y1 + gap)) for x0, y0, x1, y1 in keepouts]
    for island in gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), expanded, "not", precision=1e-4):
        edges = sorted({snap(x) for x, _ in island.points})
        pieces = []
        for left, right in zip(edges, edges[1:]):
            strip = gdstk.rectangle((left, box[1] - 1), (right, box[3] + 1))
            for piece in gdstk.boolean(island, strip, "and", precision=1e-4):
                (x0, y0), (x1, y1) = piece.bounding_box()
                pieces.append(drawing.add(layer, x0, y0, x1, y1, net))
        if tie is not None:
            largest = max(pieces, key=lambda rect: min(rect.x1 - rect.x0, rect.y1 - rect.y0))
            tie(drawing, snap((largest.x0 + largest.x1) / 2), snap((largest.y0 + largest.y1) / 2), net)
