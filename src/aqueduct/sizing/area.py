from .. import layout
from ..blocks import BiasTree

# the block's plan: the core on top, under it a band of the core's width that
# holds the mirror array, the output channel and the pins, and an outer p-tap
# ring with its straps round both
CHANNEL_UM = 2.4
RING_MARGIN_UM = 1.5
LIMIT_UM2 = 20000.0


def estimated_area(tree: BiasTree) -> dict:
    """The block's outline from its drawn parts, against the area row's 20,000 um2.

    The core and the mirror array are drawn as `aqueduct build` draws them, so
    their figures are their outlines; the band and the ring are the plan's.
    """
    core = layout.draw_bias_core(tree.core)
    array = layout.draw_mirror_array(tree.array)
    if array.width > core.width:
        raise ValueError(f"the mirror array ({array.width:g} um) is wider than the core ({core.width:g} um)")
    band_height = array.height + CHANNEL_UM
    width = core.width + 2 * RING_MARGIN_UM
    height = core.height + band_height + 2 * RING_MARGIN_UM
    return {
        "core_um2": core.width * core.height,
        "core_outline_um": [core.width, core.height],
        "mirror_array_um2": array.width * array.height,
        "band_um2": core.width * band_height,
        "ring_um2": width * height - core.width * (core.height + band_height),
        "total_um2": width * height,
        "limit_um2": LIMIT_UM2,
    }
