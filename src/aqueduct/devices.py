from dataclasses import dataclass, asdict

MODEL_PREFIX = "sky130_fd_pr__"


@dataclass
class Mosfet:
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1

    @property
    def model(self) -> str:
        return MODEL_PREFIX + self.kind

    @property
    def area(self) -> float:
        return self.w * self.l

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass
class Resistor:
    name: str
    kind: str
    w: float
    l: float

    @property
    def model(self) -> str:
        return MODEL_PREFIX + self.kind

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass
class MosCapacitor:
    name: str
    kind: str
    w: float
    l: float

    @property
    def model(self) -> str:
        return MODEL_PREFIX + self.kind

