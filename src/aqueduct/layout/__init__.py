"""Drawing of the project's blocks with gdstk: primitives apart from blocks.

`primitives` holds the drawing base, `contacts` draws contacts, vias and
rings, and `transistors` and `passives` draw devices; each block has a
drawing module of its own that places the sized object's devices and routes
them, and `device_cells` holds the one-device cells that prove each generator.
"""
from .bias_core import draw_bias_core
from .bias_tree import draw_bias_tree
from .contacts import RING
from .device_cells import DEVICE_CELLS
from .mirror_array import Stack, draw_mirror_array, mirror_pattern, stack_cell
from .primitives import IMPLANT_ENCLOSE, Drawing, Pin
from .transistors import Nfet, nfet_cell

__all__ = [
    "DEVICE_CELLS", "IMPLANT_ENCLOSE", "RING", "Drawing", "Nfet", "Pin", "Stack",
    "draw_bias_core", "draw_bias_tree", "draw_mirror_array", "mirror_pattern", "nfet_cell", "stack_cell",
]
