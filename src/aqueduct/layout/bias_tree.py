"""The whole block: the core on top, the mirror array in a band under it, the lines between them shielded."""
from ..blocks import BiasTree
from .bias_core import draw_bias_core
from .contacts import RING, guard_ring, pour, via_on
from .mirror_array import ENTRY, draw_mirror_array
from .primitives import IMPLANT_ENCLOSE, WIRE, Drawing, LayoutError, Pin, snap
from .rows import MET2_ENCLOSE_VIA2, VIA2, via2_on

RING_GAP = 0.22         # outer ring to a cell's outline, which puts their taps 0.345 um apart (rule 0.27)
MET2_GAP = 0.24         # shield to line on met2, as in the array's channel
MET3_GAP = 0.4          # the wide-metal spacing of a pour
WIDE_MET1_GAP = 0.3
LINE = 0.4              # met3 lines, as wide as the core's pins
OUTPUT_PITCH = 1.0
OUTPUT_CLEAR = 0.6      # array edge to the first output's turn
PIN_HEIGHT = 0.5
PIN_VIA = 0.25          # height of each output's via2 up to its pin
OUTPUT_PIN = 0.6        # an output pin's width, which with its height meets met3's least area
PAD = snap(VIA2 / 2 + MET2_ENCLOSE_VIA2)
STRAP = 1.0
STRAP_PITCH = 10.0      # vias between a pour, its plate and the rings
CELL_GAP = 0.05         # between the array's ring and the core's, whose implants touch
EDGE = snap(IMPLANT_ENCLOSE + RING + RING_GAP + IMPLANT_ENCLOSE)


def pin_of(drawing: Drawing, name: str) -> Pin:
    """A cell's one pin of a net that the block joins, leaving out the met1 of its guard ring."""
    found = [pin for pin in drawing.pins if pin.name == name and pin.layer in ("met2", "met3")]
    if len(found) != 1:
        raise LayoutError(f"{drawing.name} has {len(found)} pins {name} to join")
    return found[0]


def moved(pin: Pin, dx: float, dy: float) -> tuple[float, float, float, float]:
    return snap(pin.x0 + dx), snap(pin.y0 + dy), snap(pin.x1 + dx), snap(pin.y1 + dy)


def centre_x(box: tuple[float, float, float, float]) -> float:
    return snap((box[0] + box[2]) / 2)


def centre_y(box: tuple[float, float, float, float]) -> float:
    return snap((box[1] + box[3]) / 2)


def draw_bias_tree(tree: BiasTree) -> Drawing:
    core = draw_bias_core(tree.core)
    array = draw_mirror_array(tree.array)
    drawing = Drawing("bias_tree")

    # core on top; the array low in the band, right of the IREF and NCAS channel
    core_x = EDGE
    array_y = EDGE
    core_y = snap(array_y + array.height + CELL_GAP)
    iref_pin = moved(pin_of(core, "IREF"), core_x, core_y)
    ncas_pin = moved(pin_of(core, "NCAS"), core_x, core_y)
    vss_pin = moved(pin_of(core, "VSS"), core_x, core_y)
    vdd_pin = moved(pin_of(core, "VDD"), core_x, core_y)
    if not vss_pin[2] < iref_pin[0] < iref_pin[2] < ncas_pin[0]:
        raise LayoutError("the core's VSS, IREF and NCAS pins are not in that order along its bottom edge")
    if snap(ncas_pin[0] - iref_pin[2]) < snap(2 * MET3_GAP + LINE):
        raise LayoutError("the core's IREF and NCAS pins leave no room for a VSS shield between them")
    array_x = snap(ncas_pin[2] + 2 * MET3_GAP + LINE)
    drawing.width = snap(core_x + core.width + EDGE)
    drawing.height = snap(core_y + core.height + EDGE)
    drawing.refer(core, core_x, core_y)
    drawing.refer(array, array_x, array_y)

    # outer ring, clear of the cells' own rings, with its p+ implant run into theirs
    inner = snap(IMPLANT_ENCLOSE + RING)
    guard_ring(drawing, inner, inner, drawing.width - inner, drawing.height - inner, "VSS")
    reach = snap(EDGE + RING + IMPLANT_ENCLOSE)
    width, height = drawing.width, drawing.height
    for box in ((0, 0, reach, height), (width - reach, 0, width, height), (0, height - reach, width, height),
                (0, 0, width, array_y + reach - EDGE),
                (array_x, core_y - CELL_GAP - RING - IMPLANT_ENCLOSE, array_x + array.width, core_y + RING + IMPLANT_ENCLOSE)):
        drawing.add("psdm", *box)

    left_channel(drawing, array, (array_x, array_y), iref_pin, ncas_pin, vss_pin, core_y)
    outputs = output_channel(drawing, tree, array, (array_x, array_y))
    supplies(drawing, vdd_pin, outputs, core_y)
    return drawing


def left_channel(drawing: Drawing, array: Drawing, origin: tuple[float, float], iref_pin, ncas_pin, vss_pin,
                 top: float) -> tuple[float, float, float, float]:
    """IREF and NCAS from the core's pins down to the array's, in a VSS pour on met3 over a VSS plate on met2."""
    array_x, array_y = origin
    iref_y = centre_y(moved(pin_of(array, "IREF"), array_x, array_y))
    ncas_y = centre_y(moved(pin_of(array, "NCAS"), array_x, array_y))
    if ncas_y - iref_y < ENTRY + 2 * MET3_GAP + ENTRY:
        raise LayoutError("the array's NCAS entry must sit above its IREF entry")
    core_edge = iref_pin[1]
    shapes = {
        "IREF": [
            (iref_pin[0], iref_y - ENTRY / 2, iref_pin[2], core_edge),
            (iref_pin[0], iref_y - ENTRY / 2, array_x, iref_y + ENTRY / 2),
        ],
        "NCAS": [
            (ncas_pin[0], ncas_y - ENTRY / 2, ncas_pin[2], core_edge),
            (ncas_pin[0], ncas_y - ENTRY / 2, array_x, ncas_y + ENTRY / 2),
        ],
    }
    for net, rects in shapes.items():
        for rect in rects:
            drawing.add("met3", *rect, net)
    drawing.label("IREF", "met3", centre_x(iref_pin), snap((iref_y + core_edge) / 2))
    drawing.label("NCAS", "met3", centre_x(ncas_pin), snap((ncas_y + top) / 2))

    # shields and plate, down to the VSS pin on the block's bottom edge
    box = (snap(IMPLANT_ENCLOSE + RING), PIN_HEIGHT, array_x, top)
    keepouts = [rect for rects in shapes.values() for rect in rects]
    pour(drawing, "met3", box, keepouts, MET3_GAP, "VSS", via2_on)
    drawing.add("met2", 0.2, box[1], array_x, top, "VSS")
    drawing.add("met3", vss_pin[0], top - 0.01, vss_pin[2], vss_pin[3], "VSS")
    pin_x = snap(box[0] + 0.5)
    drawing.pin("VSS", "met3", pin_x, 0, pin_x + 2 * STRAP, PIN_HEIGHT, "GROUND")
    heights = [snap(box[1] + 1.0 + STRAP_PITCH * k) for k in range(int((top - box[1] - 2.0) // STRAP_PITCH) + 1)]
    for y in heights:
        for x in range(4):
            via2_on(drawing, snap(box[0] + 0.4 + 0.6 * x), y, "VSS")

    # the plate down to the outer ring's met1 and the array's
    for y in heights:
        via_on(drawing, 0.255, y, "VSS")
        if array_y < y < array_y + array.height - 1.0:
            via_on(drawing, snap(array_x - 0.6), y, "VSS")
            drawing.add("met1", array_x - 0.8, y - 0.1, array_x + 0.55, y + 0.3, "VSS")
    return box


def output_channel(drawing: Drawing, tree: BiasTree, array: Drawing, origin: tuple[float, float]) -> tuple[float, float, float, float]:
    """Each output from the array's edge to its pin on met2, stepped so that none crosses another, in a VDD pour."""
    array_x, array_y = origin
    edge = snap(array_x + array.width)
    first = snap(edge + OUTPUT_CLEAR)
    lines = []
    for k in range(1, tree.array.outputs + 1):
        y = centre_y(moved(pin_of(array, f"OUT{k}"), array_x, array_y))
        x = snap(first + (k - 1) * OUTPUT_PITCH)
        net = f"OUT{k}"
        middle = snap(x + WIRE / 2)
        rects = [(edge, y - WIRE / 2, x + WIRE, y + WIRE / 2), (x, PIN_VIA - PAD, x + WIRE, y + WIRE / 2)]
        for rect in rects:
            drawing.add("met2", *rect, net)
        via2_on(drawing, middle, PIN_VIA, net)
        drawing.pin(net, "met3", middle - OUTPUT_PIN / 2, 0, middle + OUTPUT_PIN / 2, PIN_HEIGHT)
        drawing.label(net, "met2", middle, snap(y / 2))
        lines += rects + [(middle - PAD, PIN_VIA - PAD, middle + PAD, PIN_VIA + PAD)]
    top = snap(centre_y(moved(pin_of(array, f"OUT{tree.array.outputs}"), array_x, array_y)) + OUTPUT_PITCH / 2)
    right = snap(first + (tree.array.outputs - 1) * OUTPUT_PITCH + WIRE + MET2_GAP + 1.0)
    box = (edge, PIN_VIA - PAD, right, snap(top + WIRE / 2))
    pour(drawing, "met2", box, lines, MET2_GAP, "VDD")

    # the plate on met1, clear of the outer ring and the array's
    plate = (snap(edge + WIDE_MET1_GAP), snap(IMPLANT_ENCLOSE + RING + WIDE_MET1_GAP), right, box[3])
    drawing.add("met1", *plate, "VDD")
    for y in (2.0, 10.0, 20.0):
        via_on(drawing, snap(right - 0.5), snap(y), "VDD")
    return box


def supplies(drawing: Drawing, vdd_pin, outputs, top: float) -> None:
    """VDD from the core's pin down to the block's edge, joined to the outputs' pour."""
    x0 = snap(centre_x(vdd_pin) - STRAP / 2)
    drawing.add("met3", x0, PIN_HEIGHT, x0 + STRAP, top, "VDD")
    drawing.add("met3", vdd_pin[0], top - 0.01, vdd_pin[2], vdd_pin[3], "VDD")
    drawing.pin("VDD", "met3", x0, 0, x0 + STRAP, PIN_HEIGHT, "POWER")
    bar = (outputs[2] - 0.5, 1.5, x0 + STRAP, 2.5)
    drawing.add("met2", *bar, "VDD")
    for k in range(2):
        via2_on(drawing, snap(x0 + STRAP / 2), snap(1.75 + 0.5 * k), "VDD")
