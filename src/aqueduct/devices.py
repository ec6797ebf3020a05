import math
from dataclasses import dataclass, asdict

from .diffusion import GRID, Junctions, fingered, grid

MODEL_PREFIX = "sky130_fd_pr__"


class KitDevice:
    """What every sized device of the kit shares: its model name, drawn area and record."""

    @property
    def model(self) -> str:
        return MODEL_PREFIX + self.kind

    @property
    def area(self) -> float:
        return self.w * self.l

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass
class Mosfet(KitDevice):
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1
    drain_inner: bool = False

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers

    def junctions(self) -> Junctions:
        return fingered(self.w, self.fingers, self.drain_inner)


# a res_generic_nd trim is drawn as equal straight pieces no longer than this
# two trims side by side fit the core's rows
TRIM_PIECE_MAX = 33.0


def trim_pieces(length: float) -> tuple[int, float]:
    """Count and length of the equal pieces that draw a trim of about `length`."""
    if not (math.isfinite(length) and length > 0):
        raise ValueError(f"a trim of {length!r} um")
    count = max(1, math.ceil(length / TRIM_PIECE_MAX - 1e-9))
    return count, grid(length / count)


def trim_length(length: float) -> float:
    """The drawable trim length nearest `length`: a whole number of equal pieces on the grid."""
    count, piece = trim_pieces(length)
    return round(count * piece, 4)


@dataclass
class Resistor(KitDevice):
    name: str
    kind: str
    w: float
    l: float

    def pieces(self) -> tuple[int, float]:
        """A trim's equal pieces; the sizer makes their sum its length within one grid step."""
        count, piece = trim_pieces(self.l)
        if abs(count * piece - self.l) > GRID * (1 + 1e-6):
            raise ValueError(f"{self.name}: {self.l} um is not {count} equal pieces on the {GRID} um grid")
        return count, piece


@dataclass
class MosCapacitor(KitDevice):
    name: str
    kind: str
    w: float
    l: float


# c0 is the top plate (capm, up to met4 through mimcc) and c1 the bottom plate (met3)
@dataclass
class MimCapacitor(KitDevice):
    name: str
    w: float
    l: float
    kind: str = "cap_mim_m3_1"
