from dataclasses import dataclass

from .. import tables
from ..blocks import MOSFET_FIELDS, BiasCore
from ..devices import Mosfet
from ..pdk import Kit, KitError, resistor_ohms

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"
XHIGH = "res_xhigh_po"
TRIM = "res_generic_nd"

WINDOW_UA = (0.6, 1.6)
VDD_LOW = 1.08
VDD_NOMINAL = 1.2
VDD_HIGH = 1.32
NOMINAL = ("tt", 27.0)
TEMPS = (-40.0, 85.0)
# the specification's temperatures and supplies
SPEC_TEMPS = (TEMPS[0], NOMINAL[1], TEMPS[1])
SPEC_SUPPLIES = (VDD_LOW, VDD_NOMINAL, VDD_HIGH)
PROCESSES = ("ss", "ff", "sf", "fs")
RESISTOR_SECTIONS = ("hh", "ll")
KELVIN = 273.15
HEADROOM_V = 0.05

NMOS_L = 4.0
CASCODE_L = 1.0
GRID = 0.01


class SizingError(RuntimeError):
    pass


def worst(values: dict[str, float], key: str = "min") -> tuple[str, float]:
    if not values:
        raise ValueError("no values to pick from")
    if key not in ("min", "max"):
        raise ValueError(f"key must be 'min' or 'max', got {key!r}")
    pick = min if key == "min" else max
    name = pick(values, key=values.__getitem__)
    return name, values[name]


def snap(value: float) -> float:
    """A width or length on the 10 nm grid."""
    return round(round(value / GRID) * GRID, 2)


def ptat(temp: float, resistance: float) -> float:
    return (temp + KELVIN) / (NOMINAL[1] + KELVIN) / resistance


def failed(message: str, record: dict) -> SizingError:
    error = SizingError(message)
    error.record = record
    return error


def tabled_length(table: tables.Table, l: float) -> float:
    if any(abs(l - length) <= 1e-9 * length for length in table.lengths):
        return l
    raise SizingError(f"{table.device} L {l:g} is not tabled")


def core_devices(core: BiasCore) -> list[Mosfet]:
    return [getattr(core, name) for name in MOSFET_FIELDS]


def check_bins(kit: Kit, devices) -> None:
    for device in devices:
        try:
            kit.check_size(device.kind, device.w, device.l)
        except KitError as error:
            raise SizingError(f"{device.name}: {error}") from None


@dataclass
class ResistorLine:
    """Value of a resistor at one width as offset + slope * L, at tt 27 C."""

    offset: float
    slope: float

    def length(self, ohms: float) -> float:
        return (ohms - self.offset) / self.slope


def resistor_line(kit: Kit, device: str, w: float, lengths: tuple[float, float]) -> ResistorLine:
    values = resistor_ohms(kit, device, [(w, lengths[0]), (w, lengths[1])])
    slope = (values[1] - values[0]) / (lengths[1] - lengths[0])
    if slope <= 0:
        raise SizingError(f"{device} at W {w} does not rise with length")
    return ResistorLine(values[0] - slope * lengths[0], slope)


def ir_eff(table: tables.Table, process: str, temp: float, current: float, w1: float, k: int) -> tuple[float, float, float]:
    """The loop's effective drop IR + 1/(gm/ID)_2 - 1/(gm/ID)_1, M1's gm/ID and the bare IR, from the table."""
    first = table.lookup(process, temp, NMOS_L, current / w1)
    second = table.lookup(process, temp, NMOS_L, current / (k * w1))
    ir = first.vgs - second.vgs
    return ir + 1.0 / second.gm_id - 1.0 / first.gm_id, first.gm_id, ir
