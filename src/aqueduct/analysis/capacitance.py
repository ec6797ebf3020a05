import math
from collections.abc import Sequence
from pathlib import Path

from .. import spice
from ..devices import MimCapacitor, MosCapacitor
from ..pdk import Kit

# the kit's fets have no gate resistance, gate current or non-quasi-static
# charge, so the reading is flat in frequency; at 1 MHz even 1 fF stays far
# above the gmin conductances
FREQUENCY_HZ = 1e6
# a larger in-phase current means the line sees more than a capacitor
LOSS_LIMIT = 0.01


class CapacitanceError(ValueError):
    pass


def _instance(device: MosCapacitor | MimCapacitor) -> str:
    if isinstance(device, MimCapacitor):
        return f"xcap line 0 {device.model} w={device.w:.9g} l={device.l:.9g}"
    if isinstance(device, MosCapacitor) and device.kind.startswith(("nfet_", "pfet_")):
        return f"xcap 0 line 0 0 {device.model} w={device.w:.9g} l={device.l:.9g}"
    raise CapacitanceError(f"no capacitance bench for {device!r}")


def bench_deck(kit: Kit, device: MosCapacitor | MimCapacitor, volts: Sequence[float], process: str = "tt",
               res: str = "nom", temp: float = 27.0) -> str:
    """One deck that runs a small-signal point at every line voltage.

    The line is the gate or the top plate, and node 0 stands for the rail that
    a MOS capacitor's drain, source and bulk sit on, so a pfet's line voltage
    is its gate-to-bulk voltage, below zero on a line under VDD.
    """
    volts = list(volts)
    if not volts or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in volts):
        raise CapacitanceError(f"line voltages {volts!r} are not a list of numbers")
    if not math.isfinite(temp):
        raise CapacitanceError(f"temperature {temp} C is not a number")

    lines = [
        f"* capacitance of {device.model} w {device.w:g} l {device.l:g}, {process} {res} {temp:g} C",
        *spice.corner_lines(kit, process, res),
        f".temp {temp:g}",
        "vline line 0 dc 0 ac 1",
        _instance(device),
        ".control",
    ]
    for index, value in enumerate(volts):
        lines += [
            f"alter vline dc = {value:.9g}",
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let capacitance{index} = abs(imag(i(vline))) / (2 * pi * {FREQUENCY_HZ:g})",
            f"let loss{index} = abs(real(i(vline))) / abs(imag(i(vline)))",
            f"print capacitance{index} loss{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_capacitance(figures: dict[str, list[float]], count: int) -> list[float]:
    """Capacitance in farads at each of `count` points, from the bench's printed figures."""
    values = []
    for index in range(count):
        reading = figures.get(f"capacitance{index}", [])
        loss = figures.get(f"loss{index}", [])
        if len(reading) != 1 or len(loss) != 1:
            raise spice.SpiceError(f"point {index} printed capacitance {reading} and loss {loss}, not one of each")
        if not (math.isfinite(reading[0]) and reading[0] > 0):
            raise spice.SpiceError(f"point {index} reads {reading[0]} F")
        if not (math.isfinite(loss[0]) and loss[0] <= LOSS_LIMIT):
            raise spice.SpiceError(f"point {index} has a loss of {loss[0]}, over {LOSS_LIMIT}")
        values.append(reading[0])
    return values


def capacitance(kit: Kit, device: MosCapacitor | MimCapacitor, volts: Sequence[float], process: str = "tt",
                res: str = "nom", temp: float = 27.0, workdir: Path | None = None) -> list[float]:
    """Small-signal capacitance in farads from the line to its rail at each line-to-rail voltage, from one run."""
    volts = list(volts)
    deck = bench_deck(kit, device, volts, process, res, temp)
    names = [f"{kind}{index}" for index in range(len(volts)) for kind in ("capacitance", "loss")]
    return read_capacitance(spice.run(deck, expect=names, workdir=workdir), len(volts))


def density(kit: Kit, device: MosCapacitor | MimCapacitor, volts: float, process: str = "tt", res: str = "nom",
            temp: float = 27.0) -> float:
    """Capacitance per drawn um2 in farads at one line voltage."""
    return capacitance(kit, device, [volts], process, res, temp)[0] / device.area
