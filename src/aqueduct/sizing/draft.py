import math
from dataclasses import dataclass, replace

from ..blocks import MOSFET_FIELDS, BiasCore, BiasTree, MirrorArray
from ..devices import Mosfet, Resistor, trim_length
from ..diffusion import FINGER_W_MAX, finger_count, grid
from ..pdk import Kit
from .common import CASCODE_L, NMOS, NMOS_L, PMOS, TRIM, XHIGH, ResistorLine, resistor_line, snap
from .current import Loop
from .startup import StartUp

SEGMENT_W = 1.41
TRIM_W = 1.0
BIAS_RES_W = 0.69
BIAS_TRIM_W = 0.42

# bias diodes are narrower than the devices they bias, which keeps the main
# devices out of deep triode at low current and so removes a second, starved
# operating point of the loop
NBIAS_RATIO = 5
PDIODE_RATIO = 4
PBIAS_SCALE = 4

# the PMOS copy's cascode starts twice as wide as the core's, which gives the
# copy more of the drop below VDD where 3 sigma more current squeezes it; the
# headroom stage narrows it again, because its drain junction loads IREF
COPY_CASCODE_RATIO = 2
DROP_KNOBS = ("rb", "rp", "rn")
START_DROPS_V = {"rb": 0.12, "rp": 0.12, "rn": 0.28}

# devices whose drain lands on a line of the other rail: their drains take the
# inner strips of an even finger count, which halves the junction on the line.
# M3, M4 and the copy are interleaved in pairs of fingers around a drain, so
# that no drain strip is shared by two of them
DRAIN_INNER = ("pcas", "ncas", "copy_cascode", "pmos", "copy")
# M1 and the units of M2 stand as single fingers, which keeps their row narrow
# enough for the spines beside it
SINGLE_FINGER = {"nmos": 16.0}


def copy_ratio_of(values: dict[str, float]) -> float:
    """The copy's cascode over the core's cascodes at the headroom knobs, twice as wide before the search moves it."""
    return math.exp(values.get("copy", math.log(COPY_CASCODE_RATIO)))


def drawn(device: Mosfet, drain_inner: bool = False, widest: float = FINGER_W_MAX) -> Mosfet:
    """The device with the finger count that the generators draw, each finger on the drawing grid."""
    fingers = finger_count(device.w, drain_inner, widest)
    w = round(fingers * grid(device.w / fingers), 4)
    return replace(device, w=w, fingers=fingers, drain_inner=drain_inner)


def refingered(core: BiasCore) -> BiasCore:
    return replace(core, **{name: drawn(getattr(core, name), name in DRAIN_INNER, SINGLE_FINGER.get(name, FINGER_W_MAX))
                            for name in MOSFET_FIELDS})


def pmos_family(wp: float, lp: float, cascode_scale: float = 1.0,
                copy_ratio: float = COPY_CASCODE_RATIO) -> dict[str, Mosfet]:
    """The PMOS mirror device and the devices sized from it, the array's feed included."""
    pcas = snap(wp / 2 * cascode_scale)
    return {
        "pmos": Mosfet("pmos", PMOS, wp, lp),
        "pcas": Mosfet("pcas", PMOS, pcas, CASCODE_L),
        "pbias": Mosfet("pbias", PMOS, snap(wp / PBIAS_SCALE), max(lp / PBIAS_SCALE, 0.35)),
        "pdiode": Mosfet("pdiode", PMOS, max(snap(pcas / PDIODE_RATIO), 0.42), CASCODE_L),
        "copy": Mosfet("copy", PMOS, wp, lp),
        "copy_cascode": Mosfet("copy_cascode", PMOS, snap(pcas * copy_ratio), CASCODE_L),
    }


@dataclass
class Draft:
    """What reshapes a core between stages: its loop, trim fraction, resistor lines and the array it feeds."""

    loop: Loop
    trim_fraction: float
    array: MirrorArray
    lines: dict[str, ResistorLine]

    @classmethod
    def measure(cls, kit: Kit, loop: Loop, trim_fraction: float, array: MirrorArray) -> "Draft":
        # resistor values at tt 27 C, as lines in length
        lines = {
            "segment": resistor_line(kit, XHIGH, SEGMENT_W, (10.0, 30.0)),
            "trim": resistor_line(kit, TRIM, TRIM_W, (100.0, 300.0)),
            "bias": resistor_line(kit, XHIGH, BIAS_RES_W, (20.0, 60.0)),
            "bias_trim": resistor_line(kit, TRIM, BIAS_TRIM_W, (100.0, 300.0)),
        }
        return cls(loop, trim_fraction, array, lines)

    def core(self, startup: StartUp) -> BiasCore:
        """The core at its first sizes, its resistors at placeholder lengths."""
        loop, array = self.loop, self.array
        return refingered(BiasCore(
            k=loop.k,
            nmos=Mosfet("nmos", NMOS, loop.w1, NMOS_L),
            ncas=Mosfet("ncas", NMOS, loop.w1, CASCODE_L),
            nbias=Mosfet("nbias", NMOS, max(snap(loop.w1 / NBIAS_RATIO), 0.42), CASCODE_L),
            **pmos_family(loop.wp, loop.lp),
            array_diode=Mosfet("array_diode", NMOS, array.cascode.w, array.cascode.l),
            array_diodes=array.segments,
            **startup.devices,
            segment=Resistor("segment", XHIGH, SEGMENT_W, 10.0),
            segments=1,
            trim=Resistor("trim", TRIM, TRIM_W, 100.0),
            rb=Resistor("rb", XHIGH, BIAS_RES_W, 20.0),
            rb_trim=Resistor("rb_trim", TRIM, BIAS_TRIM_W, 100.0),
            rp=Resistor("rp", XHIGH, BIAS_RES_W, 20.0),
            rp_trim=Resistor("rp_trim", TRIM, BIAS_TRIM_W, 100.0),
            rn=Resistor("rn", XHIGH, BIAS_RES_W, 40.0),
            rn_trim=Resistor("rn_trim", TRIM, BIAS_TRIM_W, 100.0),
        ))

    def with_resistance(self, core: BiasCore, ohms: float, segments: int) -> BiasCore:
        x = self.trim_fraction
        xhigh = (1 - x) * ohms / segments
        return replace(
            core,
            segments=segments,
            segment=replace(core.segment, l=round(grid(self.lines["segment"].length(xhigh)), 4)),
            trim=replace(core.trim, l=trim_length(self.lines["trim"].length(x * ohms))),
        )

    def with_drops(self, core: BiasCore, drops: dict[str, float]) -> BiasCore:
        x = self.trim_fraction
        changed = {}
        for name, volts in drops.items():
            ohms_here = volts / self.loop.current
            changed[name] = replace(getattr(core, name), l=round(self.lines["bias"].length((1 - x) * ohms_here), 2))
            trim = getattr(core, f"{name}_trim")
            changed[f"{name}_trim"] = replace(trim, l=trim_length(self.lines["bias_trim"].length(x * ohms_here)))
        return replace(core, **changed)

    def with_knobs(self, core: BiasCore, values: dict[str, float]) -> BiasCore:
        """The core at the headroom search's knob values: bias drops, widths and the array cascode's length."""
        loop = self.loop
        ncas = snap(loop.w1 * math.exp(values["ncas"]))
        scaled = refingered(replace(
            core,
            array_diode=replace(core.array_diode, l=snap(values["casc"])),
            ncas=replace(core.ncas, w=ncas),
            nbias=replace(core.nbias, w=max(snap(ncas / NBIAS_RATIO), 0.42)),
            **pmos_family(snap(loop.wp * math.exp(values["pmos"])), loop.lp, math.exp(values["pcas"]),
                          copy_ratio_of(values)),
        ))
        return self.with_drops(scaled, {knob: values[knob] for knob in DROP_KNOBS})

    def knob_sizes(self, core: BiasCore, values: dict[str, float]) -> dict[str, float]:
        """How far each headroom knob moves a drawn size, in um per unit of the knob, at these values."""
        x, line, trim = self.trim_fraction, self.lines["bias"], self.lines["bias_trim"]
        per_volt = max((1 - x) / (self.loop.current * line.slope), x / (self.loop.current * trim.slope))
        wp = self.loop.wp * math.exp(values["pmos"])
        return {
            **{knob: per_volt for knob in DROP_KNOBS},
            "pmos": wp,
            "pcas": wp / 2 * math.exp(values["pcas"]),
            "ncas": self.loop.w1 * math.exp(values["ncas"]),
            "casc": 1.0,
            "copy": wp / 2 * math.exp(values["pcas"]) * copy_ratio_of(values),
        }

    def tree_of(self, core: BiasCore) -> BiasTree:
        """The block around a core; the array's cascode follows the core's copy of it."""
        fed = replace(self.array, cascode=replace(self.array.cascode, l=core.array_diode.l))
        return BiasTree(core=core, array=fed)
