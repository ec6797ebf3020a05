"""One-device cells that prove each generator alone against a hand-written schematic."""
from collections.abc import Callable

from ..devices import Mosfet
from .contacts import RING, TRACK, device_cell, ringed
from .mirror_array import Stack, stack_cell
from .passives import (
    CAPM_TO_MET3, MET3_ENCLOSE_CAPM, MET3_ENCLOSE_VIA3, MET4_ENCLOSE_VIA3, VIA3, mim_array, stacked_mim, trim_tile,
    xhigh_chain,
)
from .matching import channels
from .primitives import IMPLANT_ENCLOSE, TILE_GAP, Drawing, Pin, Tile, snap
from .rows import stack_on
from .transistors import Nfet, finger_tile, least_width, mosfet_tile, native_tile, nfet_cell

LEAKER = (4.2, 0.9)
SHORT_L = 0.5


def mim_cell(name: str, w: float, l: float, columns: int = 1, rows: int = 1) -> Drawing:
    """An array alone, with `top` labelled on its met4 and `bottom` on its plate's left margin."""
    array = mim_array(w, l, columns, rows, "top", "bottom")
    drawing = array.drawing
    drawing.name = name
    plate = array.bottom_plate
    middle = snap((plate.y0 + plate.y1) / 2)
    # the label must sit on met3 outside capm, where Magic would read it as the top plate
    drawing.pin("bottom", "met3", plate.x0, middle - 0.5, plate.x0 + MET3_ENCLOSE_CAPM, middle + 0.5)
    sheet = next(rect for rect in drawing.rects if rect.layer == "met4")
    x, y = snap((sheet.x0 + sheet.x1) / 2), snap((sheet.y0 + sheet.y1) / 2)
    drawing.pin("top", "met4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    return drawing


STACK_SPACE = 2.0
LANDING = 0.4       # met3 landing of the top plate, and of the bottom plate's stack
STRAP = 1.0         # met4 from the top plate to its landing
STUB = 0.32         # met1 from the landing to the gate's column


def stacked_cell(name: str, kind: str, rail: str, side: float = 10.0) -> Drawing:
    """A MOS capacitor with a MIM unit in its channel, the bypass unit of the core: gate and top plate on G,
    the rest and the bottom plate on `rail`."""
    tile = mosfet_tile(Mosfet("c", kind, side, side), rail, "G", rail)
    drawing = device_cell(tile, name, bulk=rail, space=STACK_SPACE)
    drawing.name = name
    (channel,) = channels(drawing)
    stack = stacked_mim([channel], side, side, "G", rail)
    drawing.place(stack.drawing, 0.0, 0.0)
    plate, sheet = stack.bottom_plate, stack.sheet

    # bottom plate up to the rail's track over the tile, on the right strip's column
    column = max((rect for rect in drawing.rects if rect.layer == "met1" and rect.net == rail
                  and rect.y0 < channel[1] and rect.y1 > channel[3]), key=lambda rect: rect.x0)
    track = max(rect.y1 for rect in drawing.rects if rect.layer == "met2" and rect.net == rail) - TRACK / 2
    x = snap((column.x0 + column.x1) / 2)
    drawing.add("met3", plate.x0, plate.y0, max(plate.x1, x + LANDING / 2), track + LANDING / 2, rail)
    stack_on(drawing, x, track, rail)

    # top plate: a met4 strap left to a met3 landing clear of the plate, down to the gate's column
    gate = min((rect for rect in drawing.rects if rect.layer == "met1" and rect.net == "G"), key=lambda rect: rect.x0)
    gate_y = snap((gate.y0 + gate.y1) / 2)
    landing_x = snap(plate.x0 - (CAPM_TO_MET3 - MET3_ENCLOSE_CAPM) - LANDING / 2)
    middle = snap((sheet.y0 + sheet.y1) / 2)
    drawing.add("met3", landing_x - LANDING / 2, gate_y - LANDING / 2, landing_x + LANDING / 2,
                middle + VIA3 / 2 + MET3_ENCLOSE_VIA3, "G")
    drawing.add("via3", landing_x - VIA3 / 2, middle - VIA3 / 2, landing_x + VIA3 / 2, middle + VIA3 / 2, "G")
    drawing.add("met4", landing_x - VIA3 / 2 - MET4_ENCLOSE_VIA3, middle - STRAP / 2, sheet.x0 + STRAP / 2,
                middle + STRAP / 2, "G")
    stack_on(drawing, landing_x, gate_y, "G")
    drawing.add("met1", landing_x - LANDING / 2, gate_y - STUB / 2, gate.x1, gate_y + STUB / 2, "G")
    return drawing


def _columns(inner: Drawing, tile: Tile, bulk: str, space: float) -> None:
    """The tile's met1 columns with a pin on each net; the bulk's columns run down into the ring."""
    labelled = set()
    for terminal in tile.terminals:
        bottom = -space - RING / 2 if terminal.net == bulk else terminal.y0
        inner.add("met1", terminal.x0, bottom, terminal.x1, terminal.y1, terminal.net)
        if terminal.net != bulk and terminal.net not in labelled:
            inner.pin(terminal.net, "met1", terminal.x0, terminal.y0, terminal.x1, terminal.y1)
            labelled.add(terminal.net)


def beside_lvt_cell(name: str = "native_beside_lvt", space: float = 0.6) -> Drawing:
    """The leaker with its gate on VSS, and a two-finger nfet_01v8_lvt one tile gap to its right, in one p-tap ring."""
    tile = native_tile(*LEAKER, "ND", "VSS", "NS")
    inner = Drawing(f"{name}_inner")
    inner.place(tile.drawing, 0, 0)
    _columns(inner, tile, "VSS", space)

    # the neighbour's n+ implant reaches IMPLANT_ENCLOSE past its box on both sides
    neighbour = Nfet(w=2.0, l=0.5, fingers=2, name="lvt").draw(("LD", "LG", "LS"))
    x = snap(tile.drawing.width + TILE_GAP)
    inner.place(neighbour, x, 0)
    inner.pins.extend(Pin(p.name, p.layer, p.x0 + x, p.y0, p.x1 + x, p.y1, p.use) for p in neighbour.pins)
    inner.width = snap(x + neighbour.width + IMPLANT_ENCLOSE)
    inner.height = snap(max(tile.drawing.height, neighbour.height))
    return ringed(inner, name, space=space, net="VSS")


def transistor(name: str, device: Mosfet, bulk: str = "B") -> Callable[[], Drawing]:
    return lambda: device_cell(mosfet_tile(device, "D", "G", "S"), name, bulk=bulk)


# every cell here is signed off against tests/cases/devices/<name>.spice
DEVICE_CELLS: dict[str, Callable[[], Drawing]] = {
    "nfet_two_fingers": lambda: nfet_cell(Nfet(w=2.0, l=0.5, fingers=2), "nfet_two_fingers"),
    "nfet_three_fingers": lambda: nfet_cell(Nfet(w=4.5, l=2.0, fingers=3), "nfet_three_fingers"),
    "mirror_stack": lambda: stack_cell(Stack(1.17, 4.0, 0.5), "mirror_stack"),
    "nfet_tile_three": transistor("nfet_tile_three", Mosfet("n", "nfet_01v8_lvt", 4.5, 2.0, 3), bulk="VSS"),
    "pfet_drain_inner": transistor("pfet_drain_inner", Mosfet("p", "pfet_01v8_lvt", 4.0, 1.0, 2, True)),
    "pfet_interleaved": lambda: device_cell(
        finger_tile("pfet_01v8_lvt", 1.0, 1.0, ["B", "B", "A", "B", "C", "B", "B"], ["B", "G", "G", "G", "G", "B"],
                    gate_over=2), "pfet_interleaved"),
    "nfet_moscap": lambda: device_cell(mosfet_tile(Mosfet("c", "nfet_01v8_lvt", 10.0, 10.0), "VSS", "G", "VSS"),
                                       "nfet_moscap", bulk="VSS"),
    "native_leaker": lambda: device_cell(native_tile(*LEAKER, "D", "VSS", "S"), "native_leaker", bulk="VSS"),
    "native_short": lambda: device_cell(native_tile(least_width(), SHORT_L, "D", "G", "S"), "native_short",
                                        bulk="VSS"),
    "native_beside_lvt": beside_lvt_cell,
    "xhigh_leak": lambda: device_cell(xhigh_chain(0.35, 33.92, 4, "ls", "VSS"), "xhigh_leak", bulk="VSS"),
    "xhigh_core": lambda: device_cell(xhigh_chain(1.41, 13.8, 1, "s2", "r1"), "xhigh_core", bulk="VSS"),
    "xhigh_bias": lambda: device_cell(xhigh_chain(0.69, 16.28, 1, "b1x", "b1t"), "xhigh_bias", bulk="VSS"),
    "trim_narrow": lambda: device_cell(trim_tile(0.42, 20.0, 5, "TOP", "BOTTOM"), "trim_narrow", bulk="VSS"),
    "trim_wide": lambda: device_cell(trim_tile(1.0, 30.0, 3, "TOP", "BOTTOM"), "trim_wide", bulk="VSS"),
    "mim_single": lambda: mim_cell("mim_single", 10.0, 10.0),
    "mim_quad": lambda: mim_cell("mim_quad", 10.0, 10.0, 2, 2),
    "mim_small": lambda: mim_cell("mim_small", 4.0, 6.0),
    "mim_on_nfet": lambda: stacked_cell("mim_on_nfet", "nfet_01v8_lvt", "VSS"),
    "mim_on_pfet": lambda: stacked_cell("mim_on_pfet", "pfet_01v8_lvt", "VDD"),
}
