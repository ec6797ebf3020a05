from .. import layout, netlist
from ..analysis.circuit import inventory
from ..blocks import BiasTree
from .bypass import RAILS

# a drawn analog core is 2.5 to 3 times its device bodies with wells, rings,
# contacts and spacing; MOS capacitors need their taps and spacing; the
# shielded lines, the pins and the outer ring take a share of the whole
DRAWN_FACTOR = 3.0
MOS_CAPACITOR_FACTOR = 1.2
LINES_SHARE = 0.10


def core_body_um2(tree: BiasTree) -> float:
    """Gate and resistor bodies of the core as its netlist instances them, the capacitors left out."""
    top = f"Xcore {' '.join(tree.core.ports)} bias_core"
    return sum(device.w * device.l for device in inventory(netlist.bias_core(tree.core), [top]))


def estimated_area(tree: BiasTree) -> dict:
    """The block's area estimated from its parts, against the area row's 20,000 um2.

    The mirror array is its drawn cell. MIM over an NMOS line's MOS
    capacitors adds nothing; MIM on a PMOS line goes over the core's devices
    and adds only what does not fit there.
    """
    drawing = layout.draw_mirror_array(tree.array)
    array = drawing.width * drawing.height
    core = DRAWN_FACTOR * core_body_um2(tree)
    mos = sum(part.mos_count * part.mos.w * part.mos.l for part in tree.core.bypass if part.mos) * MOS_CAPACITOR_FACTOR
    pmos_mim = sum(part.mim_count * part.mim.w * part.mim.l for part in tree.core.bypass if RAILS[part.line] == "VDD")
    spilled = max(0.0, pmos_mim - core)
    parts = core + array + mos + spilled
    return {
        "core_um2": core,
        "mirror_array_um2": array,
        "mos_capacitors_um2": mos,
        "mim_beyond_core_um2": spilled,
        "lines_and_ring_um2": LINES_SHARE * parts,
        "total_um2": parts * (1 + LINES_SHARE),
        "limit_um2": 20000.0,
    }
