import math
from dataclasses import dataclass

# diffusion lengths of a fingered device, from the drawing rules (um): an end
# strip holds one contact row, an inner strip between two gates holds one too
CONTACT = 0.17
CONTACT_TO_GATE = 0.10
DIFF_ENCLOSE_CONTACT = 0.06
END = round(CONTACT_TO_GATE + CONTACT + DIFF_ENCLOSE_CONTACT, 3)
INNER = round(2 * CONTACT_TO_GATE + CONTACT, 3)

# widest finger the generators draw
FINGER_W_MAX = 10.0

# the drawing grid
GRID = 0.005


def grid(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


@dataclass(frozen=True)
class Junctions:
    """Drain and source areas (um2) and perimeters (um) of a drawn device.

    A perimeter is the whole edge of its diffusion, gate edges included, as
    the kit's models take it (permod 1).
    """

    ad: float
    as_: float
    pd: float
    ps: float

    def words(self) -> str:
        return f"ad={self.ad:.6g} as={self.as_:.6g} pd={self.pd:.6g} ps={self.ps:.6g}"


def strip(width: float, length: float) -> tuple[float, float]:
    return width * length, 2 * (width + length)


def finger_count(w: float, drain_inner: bool = False, widest: float = FINGER_W_MAX) -> int:
    """Fingers no wider than `widest`; an even count where the drain must sit on the inner strips."""
    count = max(1, math.ceil(w / widest - 1e-9))
    if drain_inner and count % 2:
        count += 1
    return count


def fingered(w: float, fingers: int, drain_inner: bool = False) -> Junctions:
    """Junctions of `fingers` equal gates side by side, sources and drains alternating.

    With an even count one terminal holds both end strips and the other only
    inner ones; drain_inner gives the drain the inner ones.
    """
    if fingers < 1:
        raise ValueError(f"{fingers} fingers")
    if drain_inner and fingers % 2:
        raise ValueError(f"a drain on the inner strips needs an even finger count, not {fingers}")
    width = w / fingers
    end, inner = strip(width, END), strip(width, INNER)
    if fingers % 2:
        count = (fingers - 1) // 2
        both = (end[0] + count * inner[0], end[1] + count * inner[1])
        return Junctions(both[0], both[0], both[1], both[1])
    outer = (2 * end[0] + (fingers // 2 - 1) * inner[0], 2 * end[1] + (fingers // 2 - 1) * inner[1])
    middle = (fingers // 2 * inner[0], fingers // 2 * inner[1])
    drain, source = (middle, outer) if drain_inner else (outer, middle)
    return Junctions(drain[0], source[0], drain[1], source[1])


def stacked(w: float, source_length: float, shared_length: float, drain_length: float) -> tuple[Junctions, Junctions]:
    """A device and its cascode in one diffusion: the shared strip is split between them."""
    source = strip(w, source_length)
    shared = strip(w, shared_length)
    drain = strip(w, drain_length)
    half = (shared[0] / 2, shared[1] / 2)
    lower = Junctions(half[0], source[0], half[1], source[1])
    upper = Junctions(drain[0], half[0], drain[1], half[1])
    return lower, upper
