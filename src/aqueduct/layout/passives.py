import functools
import math
from dataclasses import dataclass

import gdstk

from ..diffusion import CONTACT, DIFF_ENCLOSE_CONTACT
from .contacts import contact_row, mcon_on
from .primitives import (
    GRID, IMPLANT_ENCLOSE, LI_ENCLOSE_CONTACT, MCON, MET1_ENCLOSE_MCON, STRIPE, STRIPE_SPACE, TILE_GAP, Drawing,
    LayoutError, Rect, Terminal, Tile, _at_origin, _length, _net, _whole, kit, snap,
)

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


@dataclass
class MimStack:
    """MIM units stacked in MOS capacitors' channels: one met3 bottom plate and one met4 sheet over them all."""

    drawing: Drawing
    bottom_plate: Rect
    sheet: Rect


def stacked_mim(places: list[tuple[float, float, float, float]], w: float, l: float, top: str,
                bottom: str) -> MimStack:
    """A w by l capm centred in each channel of `places`, so that no edge of the channel's poly or diffusion,
    and no li1 or met1 of the capacitor, lies under it (capm.10)."""
    w, l = _side("w", w), _side("l", l)
    top, bottom = _net("top", top), _net("bottom", bottom)
    if top == bottom:
        raise LayoutError(f"MIM plates are both on {top}")
    if not places:
        raise LayoutError("no channel to stack a MIM in")

    drawing = Drawing("mim_stack")
    units = []
    for x0, y0, x1, y1 in places:
        if w > x1 - x0 + GRID / 2 or l > y1 - y0 + GRID / 2:
            raise LayoutError(f"a MIM of {w:g} by {l:g} um does not fit in the {x1 - x0:g} by {y1 - y0:g} um "
                              f"channel at ({x0:g}, {y0:g})")
        ux, uy = snap((x0 + x1 - w) / 2), snap((y0 + y1 - l) / 2)
        units.append(drawing.add("capm", ux, uy, ux + w, uy + l, top))
        _via3_grid(drawing, ux, uy, ux + w, uy + l, CAPM_ENCLOSE_VIA3, top)
    for first, second in zip(units, units[1:]):
        if second.x0 - first.x1 < CAPM_SPACE and second.y0 < first.y1 and first.y0 < second.y1:
            raise LayoutError(f"capm at ({first.x0:g}, {first.y0:g}) and ({second.x0:g}, {second.y0:g}) are "
                              f"closer than {CAPM_SPACE:g} um")

    plate = drawing.add("met3", min(unit.x0 for unit in units) - MET3_ENCLOSE_CAPM,
                        min(unit.y0 for unit in units) - MET3_ENCLOSE_CAPM,
                        max(unit.x1 for unit in units) + MET3_ENCLOSE_CAPM,
                        max(unit.y1 for unit in units) + MET3_ENCLOSE_CAPM, bottom)
    cuts = [rect for rect in drawing.rects if rect.layer == "via3"]
    sheet = drawing.add("met4", min(cut.x0 for cut in cuts) - MET4_ENCLOSE_VIA3,
                        min(cut.y0 for cut in cuts) - MET4_ENCLOSE_VIA3,
                        max(cut.x1 for cut in cuts) + MET4_ENCLOSE_VIA3,
                        max(cut.y1 for cut in cuts) + MET4_ENCLOSE_VIA3, top)
    drawing.width, drawing.height = plate.x1, plate.y1
    return MimStack(drawing, plate, sheet)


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
