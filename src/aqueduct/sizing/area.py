from .. import layout
from ..blocks import BiasTree

LIMIT_UM2 = 20000.0


def estimated_area(tree: BiasTree) -> dict:
    """The block's outline as `aqueduct build` draws it, against the area row's 20,000 um2."""
    block = layout.draw_bias_tree(tree)
    parts = {other.name: other for other, _, _ in block.instances}
    core, array = parts["bias_core"], parts["mirror_array"]
    return {
        "core_um2": core.width * core.height,
        "core_outline_um": [core.width, core.height],
        "mirror_array_um2": array.width * array.height,
        "outline_um": [block.width, block.height],
        "total_um2": block.width * block.height,
        "limit_um2": LIMIT_UM2,
    }
