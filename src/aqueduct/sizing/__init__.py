from .common import SizingError
from .output_unit import size_mirror_array
from .tree import size_bias_tree

__all__ = ["SizingError", "size_mirror_array", "size_bias_tree"]
