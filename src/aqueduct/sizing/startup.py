import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, spice, tables
from ..devices import Mosfet, Resistor
from ..pdk import Kit
from .common import (
    GRID, NATIVE, NMOS, NMOS_L, PMOS, VDD_HIGH, VDD_LOW, XHIGH, SizingError, ptat, resistor_line, snap, worst,
)
from .current import Loop
from .runner import TreeRunner

# start-up leaker: the native device with its gate on VSS sinks its current
# through about 1 Mohm, so VGS = -I R keeps its mirrored current between about
# 30 nA (fs, -40 C) and 0.23 uA (85 C). With its gate tied to its own source
# on the sense node its body effect choked it off at 0.2 to 0.3 V at the cold
# slow corners.
LEAKER = (4.2, 0.9)
LEAK_OHMS = 1.0e6
LEAK_SEGMENTS = 4
LEAK_RES_W = 0.35
LEAK_MIRROR = (2.0, 1.0)
LEAK_PLAUSIBLE_A = 1e-5
SENSE_MARGIN = 2.0
SENSE_L = 1.0
SENSE_CASCODE_L = 0.5
INJECTOR = (0.42, 1.0)


@dataclass
class StartUp:
    """The leaker with its resistor and mirror, and the sense copy that holds the sense node down."""

    leaker: Mosfet
    leak_mirror: Mosfet
    leak_res: Resistor
    leak_segments: int
    sense: Mosfet
    sense_cascode: Mosfet
    injector: Mosfet
    record: dict

    @property
    def devices(self) -> dict:
        return {
            "leaker": self.leaker, "leak_mirror": self.leak_mirror, "leak_res": self.leak_res,
            "leak_segments": self.leak_segments, "sense": self.sense, "sense_cascode": self.sense_cascode,
            "injector": self.injector,
        }


def sense_width(leak_a: dict[str, float], capacity_a_per_um: dict[str, float], margin: float = SENSE_MARGIN) -> tuple[float, str]:
    """Width of the sense copy that sinks `margin` times the leaker's current at every corner."""
    if set(leak_a) != set(capacity_a_per_um) or not leak_a:
        raise ValueError("leak and sense tables must cover the same corners")
    needs = {corner: margin * leak_a[corner] / capacity_a_per_um[corner] for corner in leak_a}
    corner, width = worst(needs, "max")
    return width, corner


def leaker_currents(kit: Kit, parts: dict, jobs: int, folder: Path) -> dict[str, tuple[float, float]]:
    """The start-up pull-up current into the sense node held at VSS, at 1.08 V and 1.32 V, at each table condition."""
    branch = netlist.leaker(parts["leaker"], parts["leak_res"], parts["leak_segments"], parts["leak_mirror"])
    decks = []
    for process, temp in tables.CONDITIONS:
        lines = [f"* start-up leaker, {process} {temp:g} C", *spice.continuous_lines(kit, process), f".temp {temp:g}"]
        lines += [".subckt leaker VDD VSS sn", *(part.line() for part in branch), ".ends leaker"]
        for tag, vdd in (("low", VDD_LOW), ("high", VDD_HIGH)):
            lines += [f"V{tag} {tag} 0 {vdd:g}", f"Vsn{tag} sn{tag} 0 0", f"X{tag} {tag} 0 sn{tag} leaker"]
        lines += [".control", "op", "let leak_low = i(vsnlow)", "let leak_high = i(vsnhigh)",
                  "print leak_low leak_high", ".endc", ".end"]
        decks.append("\n".join(lines) + "\n")
    runs = spice.run_many(decks, folder=folder, jobs=jobs, expect=["leak_low", "leak_high"])
    found = {}
    for (process, temp), run in zip(tables.CONDITIONS, runs):
        low, high = run.figures["leak_low"][0], run.figures["leak_high"][0]
        if not (0 < low < LEAK_PLAUSIBLE_A and 0 < high < LEAK_PLAUSIBLE_A):
            raise SizingError(f"leaker current {low:.3g} A at 1.08 V and {high:.3g} A at 1.32 V at {process} {temp:g} C")
        found[f"{process} {temp:g}"] = (low, high)
    return found


def leaker_parts(kit: Kit) -> dict:
    """The native, its mirror and its resistor segments, of fixed size."""
    line = resistor_line(kit, XHIGH, LEAK_RES_W, (20.0, 60.0))
    return {
        "leaker": Mosfet("leaker", NATIVE, *LEAKER),
        "leak_mirror": Mosfet("leak_mirror", PMOS, *LEAK_MIRROR),
        "leak_res": Resistor("leak_res", XHIGH, LEAK_RES_W, round(line.length(LEAK_OHMS / LEAK_SEGMENTS), 2)),
        "leak_segments": LEAK_SEGMENTS,
    }


def size_startup(kit: Kit, runner: TreeRunner, loop: Loop) -> StartUp:
    """The sense copy sinks twice the leaker's largest current at every tabled condition."""
    parts = leaker_parts(kit)
    with tempfile.TemporaryDirectory(prefix="leaker_") as folder:
        leak_both = leaker_currents(kit, parts, runner.jobs, Path(folder))
    leak = {corner: high for corner, (low, high) in leak_both.items()}
    capacity = {}
    ntab = loop.nmos_table
    for process, temp in tables.CONDITIONS:
        vgs1 = ntab.lookup(process, temp, NMOS_L, loop.current * ptat(temp, 1.0) / loop.w1).vgs
        capacity[f"{process} {temp:g}"] = ntab.density_for_vgs(process, temp, SENSE_L, vgs1)
    width, width_corner = sense_width(leak, capacity)
    width = max(snap(width + GRID), 0.42)
    least_corner, least_leak = worst({corner: low for corner, (low, high) in leak_both.items()}, "min")
    record = {
        "leak_max_a": max(leak.values()),
        "leak_min_a": least_leak,
        "leak_min_at": least_corner,
        "leak_res_ohm": LEAK_OHMS,
        "sense_width_um": width,
        "sense_sets_width_at": width_corner,
    }
    return StartUp(
        **parts,
        sense=Mosfet("sense", NMOS, width, SENSE_L),
        sense_cascode=Mosfet("sense_cascode", NMOS, width, SENSE_CASCODE_L),
        injector=Mosfet("injector", NMOS, *INJECTOR),
        record=record,
    )
