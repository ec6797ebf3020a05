"""The mirror array's drawing: stacks of a segment and its cascode in a common-centroid pattern."""
from dataclasses import dataclass

from ..blocks import MirrorArray
from ..diffusion import CONTACT, CONTACT_TO_GATE, DIFF_ENCLOSE_CONTACT, Junctions, stacked
from .contacts import RING, contact_row, gate_contact, mcon_on, ring_offset, ringed, sd_contacts, via_on
from .matching import check_covered_alike, check_pitch, gate_areas
from .primitives import (
    GATE_LINE, IMPLANT_ENCLOSE, LI_ENCLOSE_CONTACT, LVT_ENCLOSE_GATE, MCON, MCON_SPACE, MET1_ENCLOSE_MCON, MET1_SPACE,
    MET_ENCLOSE_VIA, MET_ENCLOSE_VIA_SIDE, POLY_CONTACT_TO_DIFF, POLY_ENCLOSE_CONTACT, POLY_ENDCAP, SOURCE_DRAIN,
    STACK_GAP, VIA, WIRE, Drawing, Pin, snap,
)
from .rows import MET3_ENCLOSE_VIA2, VIA2, via2_on
from .transistors import implants

ENTRY = 0.3     # the met3 lines that bring IREF and NCAS in at the left edge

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
    # a VDD track on both sides of every output, so that no output runs beside IREF
    channel_tracks = ["R"]
    for k in range(1, block.outputs + 1):
        channel_tracks += [f"V{k}", str(k)]
    channel_tracks.append(f"V{block.outputs + 1}")
    track_pitch = 0.5
    channel = snap(len(channel_tracks) * track_pitch + 1.2)

    def net_of(label: str) -> str:
        if label.startswith("V"):
            return "VDD"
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

    # a unit's first segment is in the top row and its second in the bottom row;
    # the place of a segment that a unit lacks holds a dummy
    placed = {"top": {c for c, label in enumerate(top_row, start=1) if block.segments_of(label) >= 1},
              "bottom": {c for c, label in enumerate(bottom_row, start=1) if block.segments_of(label) >= 2}}

    # stacks; the top rows are mirrored so their drains face the channel
    for row, flip in (("dummy_bottom", False), ("bottom", False), ("top", True), ("dummy_top", True)):
        for c in range(columns):
            is_dummy = c not in placed.get(row, ())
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
            for c in sorted(placed[row]):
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
    spans = {label: [] for label in channel_tracks if not label.startswith("V")}
    for row, labels in (("top", top_row), ("bottom", bottom_row)):
        drain_centre = row_y(row, stack.drain_contact_y + CONTACT / 2)
        for c, label in enumerate(labels, start=1):
            if c not in placed[row]:
                continue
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
    edge = inner_width + ring_offset(space)
    for label, xs in spans.items():
        if label == "R":
            right = max(xs) + VIA + MET_ENCLOSE_VIA_SIDE
            inner.add("met2", spine_vg - MET_ENCLOSE_VIA_SIDE, track_y[label] - WIRE / 2, right, track_y[label] + WIRE / 2, "IREF")
        else:
            inner.add("met2", min(xs) - MET_ENCLOSE_VIA_SIDE, track_y[label] - WIRE / 2, edge, track_y[label] + WIRE / 2, net_of(label))

    # VDD tracks from clear of the gate spines to the edge, joined on met3 over the ring
    shield_left = snap(spine_vg + VIA + MET_ENCLOSE_VIA_SIDE + 0.4)
    shields = [track_y[label] for label in channel_tracks if label.startswith("V")]
    bar_x = snap(inner_width + space + RING / 2)
    for y in shields:
        inner.add("met2", shield_left, y - WIRE / 2, edge, y + WIRE / 2, "VDD")
        via2_on(inner, bar_x, y, "VDD")
    pad = VIA2 / 2 + MET3_ENCLOSE_VIA2
    inner.add("met3", bar_x - pad, shields[0] - pad, bar_x + pad, shields[-1] + pad, "VDD")

    # IREF and NCAS enter from the left on met3, over the ring and the NCAS spine
    entries = {"IREF": (spine_vg, track_y["R"]), "NCAS": (spine_ncas, snap(channel_y0 + channel / 2))}
    for net, (x, y) in entries.items():
        centre = snap(x + VIA / 2)
        via2_on(inner, centre, y, net)
        inner.add("met3", -ring_offset(space), y - ENTRY / 2, centre, y + ENTRY / 2, net)

    # implants over every device
    inner.add("nsdm", column_x(0) - IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE, column_x(columns - 1) + seg.w + IMPLANT_ENCLOSE, inner_height + IMPLANT_ENCLOSE)
    inner.add("lvtn", column_x(0) - POLY_ENDCAP - LVT_ENCLOSE_GATE, -LVT_ENCLOSE_GATE,
              column_x(columns - 1) + stack.width, inner_height + LVT_ENCLOSE_GATE)

    # every row's stacks and dummies at one pitch, and the units' gates covered alike
    live = []
    for row, y0 in rows_y.items():
        box = (column_x(0) - POLY_ENDCAP, y0, column_x(columns - 1) + stack.width, y0 + stack.height)
        gates = gate_areas(inner, box)
        check_pitch(f"the array's {row} row", sorted({gate[0] for gate in gates}))
        if not row.startswith("dummy"):
            live += [gate for gate in gates if column_x(1) <= gate[0] < column_x(columns - 1)]
    check_covered_alike(inner, "the array's units", live)

    drawing = ringed(inner, "mirror_array", space=space)
    offset = ring_offset(space)

    # pins: outputs and VDD on met2 at the right edge, reference and cascode gate on met3 at the left
    for label in channel_tracks[1:]:
        y = track_y[label] + offset
        drawing.pin(net_of(label), "met2", drawing.width - 0.5, y - WIRE / 2, drawing.width, y + WIRE / 2)
    for net, (_, y) in entries.items():
        drawing.pin(net, "met3", 0, y + offset - ENTRY / 2, 0.5, y + offset + ENTRY / 2)
    return drawing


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
