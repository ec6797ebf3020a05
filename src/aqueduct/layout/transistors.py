from dataclasses import dataclass

from ..devices import Mosfet
from ..diffusion import CONTACT, CONTACT_TO_GATE, DIFF_ENCLOSE_CONTACT, END, FINGER_W_MAX, INNER
from ..pdk import EDGE_TOLERANCE, KitError
from .contacts import contact_row, mcon_on, ringed
from .primitives import (
    GRID, IMPLANT_ENCLOSE, LI_ENCLOSE_CONTACT, LVT_ENCLOSE_GATE, MCON, MCON_SPACE, MET1_ENCLOSE_MCON,
    NPC_ENCLOSE_CONTACT, POLY_ENCLOSE_CONTACT, POLY_ENDCAP, STRIPE, STRIPE_SPACE, TILE_GAP, WIRE, Drawing, LayoutError,
    Pin, Terminal, Tile, _length, _net, _whole, kit, snap,
)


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


def implants(drawing: Drawing, x0: float, y0: float, x1: float, y1: float, gate_x0: float, gate_x1: float) -> None:
    """n+ implant over the diffusion box and low-Vt implant over its gates."""
    drawing.add("nsdm", x0 - IMPLANT_ENCLOSE, y0 - IMPLANT_ENCLOSE, x1 + IMPLANT_ENCLOSE, y1 + IMPLANT_ENCLOSE)
    drawing.add("lvtn", gate_x0 - LVT_ENCLOSE_GATE, y0 - LVT_ENCLOSE_GATE, gate_x1 + LVT_ENCLOSE_GATE, y1 + LVT_ENCLOSE_GATE)


def nfet_cell(nfet: Nfet, name: str) -> Drawing:
    """One multi-finger nfet alone in a ring (the ring is its bulk, VSS)."""
    return ringed(nfet.draw(("D", "G", "S")), name)


# fingered transistors

GATE_CONTACT_TO_DIFF = 0.25   # keeps the gate column clear of the end strip's column
GATE_BAR_SPACE = 0.16         # poly contact to p+ diffusion (licon.9 with psdm.5a)
DUMMY_HEAD_SPACE = 0.25
GATE_PAD_EXTENSION = 0.09     # li1 pad wide enough for the least li1 area
IMPLANTS = {"nfet_01v8_lvt": "nsdm", "pfet_01v8_lvt": "psdm"}
WELLS = {"nfet_01v8_lvt": "", "pfet_01v8_lvt": "n"}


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
