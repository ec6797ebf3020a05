import json
from dataclasses import dataclass, field, asdict
from pathlib import Path

from .devices import Mosfet


@dataclass
class MirrorArray:
    """Common-centroid NMOS mirror: one reference unit and its output units.

    Every unit is drawn as `segments` equal instances of `segment` in
    parallel, and each output has its own cascode.
    """

    segment: Mosfet
    segments: int
    cascode: Mosfet
    outputs: int = 8
    iref_ua: float = 1.0
    predicted: dict = field(default_factory=dict)

    @property
    def unit_w(self) -> float:
        return self.segment.w * self.segments

    @property
    def unit_area(self) -> float:
        return self.unit_w * self.segment.l

    @property
    def ports(self) -> list[str]:
        return ["IREF", "NCAS"] + [f"OUT{k}" for k in range(1, self.outputs + 1)] + ["VSS"]

    def to_dict(self) -> dict:
        return {
            "block": "mirror_array",
            "segment": self.segment.to_dict(),
            "segments": self.segments,
            "cascode": self.cascode.to_dict(),
            "outputs": self.outputs,
            "iref_ua": self.iref_ua,
            "predicted": self.predicted,
        }

    @classmethod
    def from_dict(cls, data: dict) -> "MirrorArray":
        if data.get("block") != "mirror_array":
            raise ValueError("not a mirror_array record")
        return cls(
            segment=Mosfet(**data["segment"]),
            segments=int(data["segments"]),
            cascode=Mosfet(**data["cascode"]),
            outputs=int(data["outputs"]),
            iref_ua=float(data["iref_ua"]),
            predicted=dict(data.get("predicted", {})),
        )

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def load(cls, path: Path) -> "MirrorArray":
        return cls.from_dict(json.loads(Path(path).read_text()))
