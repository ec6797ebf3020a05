from dataclasses import dataclass, asdict

from .diffusion import Junctions, fingered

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


@dataclass
class Resistor(KitDevice):
    name: str
    kind: str
    w: float
    l: float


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
