import json
from dataclasses import dataclass, field
from pathlib import Path

from .devices import MimCapacitor, MosCapacitor, Mosfet, Resistor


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
    unit_segments: dict[str, int] = field(default_factory=dict)

    def segments_of(self, unit: str) -> int:
        """Segments of the reference ("R") or an output ("1" to "8"), where one differs from `segments`."""
        count = self.unit_segments.get(unit, self.segments)
        if not 1 <= count <= self.segments:
            raise ValueError(f"unit {unit} of the mirror array has {count} segments, not 1 to {self.segments}")
        return count

    @property
    def unit_w(self) -> float:
        return self.segment.w * self.segments

    @property
    def unit_area(self) -> float:
        return self.unit_w * self.segment.l

    @property
    def ports(self) -> list[str]:
        # VDD reaches only the shield tracks between the outputs
        return ["IREF", "NCAS"] + [f"OUT{k}" for k in range(1, self.outputs + 1)] + ["VSS", "VDD"]

    def to_dict(self) -> dict:
        return {
            "block": "mirror_array",
            "segment": self.segment.to_dict(),
            "segments": self.segments,
            "cascode": self.cascode.to_dict(),
            "outputs": self.outputs,
            "iref_ua": self.iref_ua,
            "predicted": self.predicted,
            "unit_segments": self.unit_segments,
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
            unit_segments={str(unit): int(count) for unit, count in data.get("unit_segments", {}).items()},
        )

@dataclass
class Bypass:
    """Capacitors from one line of the core to its own rail, each a repeated instance.

    An NMOS line holds MOS capacitors with MIM stacked over them, a PMOS line
    MIM alone; a MIM's top plate is on the line and its bottom plate on the rail.
    """

    line: str
    rail: str
    mim: MimCapacitor
    mim_count: int
    mos: MosCapacitor | None = None
    mos_count: int = 0

    def to_dict(self) -> dict:
        return {"line": self.line, "rail": self.rail, "mim": self.mim.to_dict(), "mim_count": self.mim_count,
                "mos": self.mos.to_dict() if self.mos else None, "mos_count": self.mos_count}

    @classmethod
    def from_dict(cls, data: dict) -> "Bypass":
        mos = data.get("mos")
        return cls(line=data["line"], rail=data["rail"], mim=MimCapacitor(**data["mim"]),
                   mim_count=int(data["mim_count"]), mos=MosCapacitor(**mos) if mos else None,
                   mos_count=int(data.get("mos_count", 0)))


MOSFET_FIELDS = (
    "nmos", "ncas", "nbias", "pmos", "pcas", "pbias", "pdiode",
    "array_diode", "leaker", "leak_mirror", "sense", "sense_cascode", "injector", "copy", "copy_cascode",
)
RESISTOR_FIELDS = ("segment", "trim", "rb", "rb_trim", "rp", "rp_trim", "rn", "rn_trim", "leak_res")
COUNT_FIELDS = ("k", "segments", "array_diodes", "leak_segments")


@dataclass
class BiasCore:
    """Cascoded beta multiplier with its cascode biases and sensed start-up.

    M1 is one `nmos`, M2 is `k` instances of it over the resistor chain of
    `segments` res_xhigh_po segments and the res_generic_nd trim. The M2-side
    cascode bias carries a copy of that chain, so it tracks the resistor drop.
    The start-up's native leaker sinks its current through `leak_segments`
    segments of `leak_res`, and `leak_mirror` copies it onto the sense node.
    The cascoded PMOS `copy` beside M3 and M4 feeds the mirror array at IREF.
    """

    k: int
    nmos: Mosfet
    ncas: Mosfet
    nbias: Mosfet
    pmos: Mosfet
    pcas: Mosfet
    pbias: Mosfet
    pdiode: Mosfet
    array_diode: Mosfet
    array_diodes: int
    leaker: Mosfet
    leak_mirror: Mosfet
    sense: Mosfet
    sense_cascode: Mosfet
    injector: Mosfet
    segment: Resistor
    segments: int
    trim: Resistor
    rb: Resistor
    rb_trim: Resistor
    rp: Resistor
    rp_trim: Resistor
    rn: Resistor
    rn_trim: Resistor
    leak_res: Resistor
    leak_segments: int
    copy: Mosfet
    copy_cascode: Mosfet
    bypass: list[Bypass] = field(default_factory=list)
    predicted: dict = field(default_factory=dict)

    ports = ("VDD", "VSS", "IREF", "NCAS")

    def to_dict(self) -> dict:
        data = {"block": "bias_core"} | {name: getattr(self, name) for name in COUNT_FIELDS}
        for name in MOSFET_FIELDS + RESISTOR_FIELDS:
            data[name] = getattr(self, name).to_dict()
        data["bypass"] = [part.to_dict() for part in self.bypass]
        data["predicted"] = self.predicted
        return data

    @classmethod
    def from_dict(cls, data: dict) -> "BiasCore":
        if data.get("block") != "bias_core":
            raise ValueError("not a bias_core record")
        values = {name: Mosfet(**data[name]) for name in MOSFET_FIELDS}
        values.update({name: Resistor(**data[name]) for name in RESISTOR_FIELDS})
        values.update({name: int(data[name]) for name in COUNT_FIELDS})
        bypass = [Bypass.from_dict(part) for part in data.get("bypass", [])]
        return cls(bypass=bypass, predicted=dict(data.get("predicted", {})), **values)


@dataclass
class BiasTree:
    """The core and the mirror array that its copy feeds."""

    core: BiasCore
    array: MirrorArray
    predicted: dict = field(default_factory=dict)

    @property
    def ports(self) -> list[str]:
        return ["VDD", "VSS"] + [f"OUT{k}" for k in range(1, self.array.outputs + 1)]

    def to_dict(self) -> dict:
        return {
            "block": "bias_tree",
            "core": self.core.to_dict(),
            "array": self.array.to_dict(),
            "predicted": self.predicted,
        }

    @classmethod
    def from_dict(cls, data: dict) -> "BiasTree":
        if data.get("block") != "bias_tree":
            raise ValueError("not a bias_tree record")
        return cls(
            core=BiasCore.from_dict(data["core"]),
            array=MirrorArray.from_dict(data["array"]),
            predicted=dict(data.get("predicted", {})),
        )

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def load(cls, path: Path) -> "BiasTree":
        return cls.from_dict(json.loads(Path(path).read_text()))
