import math
import shutil
import tempfile
from collections.abc import Sequence
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import NamedTuple, Protocol

from .. import benches, netlist, spice
from ..analysis import capacitance
from ..blocks import BiasCore, BiasTree, Bypass
from ..devices import MimCapacitor, MosCapacitor
from ..pdk import Kit
from .common import NMOS, PMOS, PROCESSES, SPEC_SUPPLIES, SPEC_TEMPS, SizingError
from .runner import Corner

# the 1 MHz row's limit and the schematic's share of it: the output lines and
# the wiring that extraction adds take the rest
SUPPLY_LIMIT = 20.0
SUPPLY_TARGET = 12.0
STARTUP_LIMIT_US = 20.0

# lines that can take bypass, each to its own rail
RAILS = {"IREF": "VSS", "ng": "VSS", "NCAS": "VSS", "nc1": "VSS", "nc2": "VSS", "PG": "VDD", "PC": "VDD"}

# one capacitor unit: a MOS capacitor to the line's rail under a MIM of the same
# footprint, an nfet_01v8_lvt on NMOS lines and a pfet_01v8_lvt on PMOS lines
UNIT_UM = 10.0
# a bypass row of the drawn core: its width less the spines, at the units' pitch
ROW_UNITS = 5
MOS_KINDS = {"VSS": NMOS, "VDD": PMOS}
TRIAL_F = 1e-12
STEP_F = (0.5e-12, 4e-12)
ROUNDS = 40
KEPT = 3

# the sign-off corners: every process with nominal passives, and the crossings
SIGNOFF_CORNERS = (("tt", "nom"), *((process, "nom") for process in PROCESSES),
                   ("ss", "high"), ("ff", "low"), ("ff", "high"), ("ss", "low"))


class Point(NamedTuple):
    corner: Corner
    vdd: float

    @property
    def label(self) -> str:
        return f"{self.corner.label} C, {self.vdd:g} V"


SUPPLY_POINTS = tuple(Point(Corner(process, temp, res), vdd) for process, res in SIGNOFF_CORNERS
                      for temp in SPEC_TEMPS for vdd in SPEC_SUPPLIES)
# capacitors high with the resistors, every process
CAP_HIGH_POINTS = tuple(Point(Corner(process, temp, "high"), vdd) for process in ("tt",) + PROCESSES
                        for temp in SPEC_TEMPS for vdd in (SPEC_SUPPLIES[0], SPEC_SUPPLIES[-1]))


def line_node(line: str, top: str = "xdut") -> str:
    if line in BiasCore.ports:
        return f"{top}.{line.lower()}"
    return f"{top}.xcore.{line.lower()}"


class Benches(Protocol):
    def supply(self, tree: BiasTree, points: list[Point]) -> dict[Point, tuple[float, float]]: ...
    def trials(self, tree: BiasTree, point: Point, farads: float) -> dict[str, float]: ...
    def densities(self, tree: BiasTree, point: Point) -> dict[str, float]: ...
    def startup(self, tree: BiasTree, points: list[Point]) -> dict[Point, float]: ...


@dataclass
class Plan:
    """Capacitance added to each line, in farads, and the density each unit has there."""

    farads: dict[str, float] = field(default_factory=dict)
    densities: dict[str, float] = field(default_factory=dict)

    def units(self, line: str) -> int:
        if line not in self.farads:
            return 0
        return math.ceil(self.farads[line] / self.unit_farads(line) - 1e-9)

    def unit_farads(self, line: str) -> float:
        missing = [name for name in ("mim", line) if name not in self.densities]
        if missing:
            raise SizingError(f"no measured capacitor density for {', '.join(missing)}")
        return (self.densities["mim"] + self.densities[line]) * UNIT_UM ** 2

    def parts(self) -> list[Bypass]:
        parts = []
        for line, rail in RAILS.items():
            count = self.units(line)
            if not count:
                continue
            mim = MimCapacitor("bypass_mim", UNIT_UM, UNIT_UM)
            mos = MosCapacitor("bypass_mos", MOS_KINDS[rail], UNIT_UM, UNIT_UM)
            parts.append(Bypass(line, rail, mim, count, mos, count))
        return parts


def holds(figures: dict[Point, tuple[float, float]], target: float = SUPPLY_TARGET) -> bool:
    return all(round(first, 9) <= target for first, _ in figures.values())


def cheapest_step(trials: dict[str, float], base: float, plan: "Plan", target: float = SUPPLY_TARGET) -> tuple[str, float]:
    """The line whose step costs the least area, and of those the one whose trial lowers the figure most; with
    the capacitance of that step.

    A step costs its new capacitor units; once one rail carries bypass, the first units on the other rail
    cost a bypass row of their own more, which the drawn core holds at about ROW_UNITS units. A step that
    fits in the spare of a line's last unit costs none and changes nothing drawn until the line's
    capacitance passes a whole unit.
    """
    drops = {line: base - value for line, value in trials.items() if base - value > 0}
    if not drops:
        raise SizingError(f"no line's bypass lowers the 1 MHz figure from {base:.2f} %/V")
    railed = {RAILS[line] for line in RAILS if plan.units(line)}

    def cost(line: str) -> tuple[int, float]:
        added = step_farads(base, drops[line], target)
        units = math.ceil((plan.farads.get(line, 0.0) + added) / plan.unit_farads(line) - 1e-9) - plan.units(line)
        opening = ROW_UNITS if railed and RAILS[line] not in railed else 0
        return units + opening, -drops[line]

    line = min(drops, key=cost)
    return line, step_farads(base, drops[line], target)


def step_farads(base: float, drop: float, target: float = SUPPLY_TARGET, trial: float = TRIAL_F) -> float:
    """Capacitance that the trial's slope says brings the figure to the target, kept inside STEP_F."""
    needed = (base - target) / (drop / trial)
    return min(max(needed, STEP_F[0]), STEP_F[1])


@dataclass
class Result:
    tree: BiasTree
    plan: Plan
    record: dict


def size_bypass(runner: Benches, tree: BiasTree, log=print, target: float = SUPPLY_TARGET,
                rounds: int = ROUNDS) -> Result:
    """Capacitance on the line with the largest share of the 1 MHz figure until every corner holds the target.

    A figure taken before the last capacitance is taken again before it is
    used, and the search ends when every point holds with the final
    capacitors. The start-up bench at the capacitor-high corners then bounds
    the total.
    """
    plan = Plan()

    def built(current: Plan) -> BiasTree:
        return replace(tree, core=replace(tree.core, bypass=current.parts()))

    before = runner.supply(built(plan), list(SUPPLY_POINTS))
    screened = dict(before)
    fresh = set(screened)
    steps = []
    while True:
        ranked = sorted(screened, key=lambda point: screened[point][0], reverse=True)
        kept = ranked[:KEPT]
        taken = [point for point in ranked if point in fresh]
        stale = [point for point in ranked if point not in fresh]
        if not taken:
            # figures from before the last capacitance are taken again before any is used, the
            # highest first; a step is taken on the highest fresh figure, and every point is taken
            # again with the final capacitors before the search ends
            stale = stale[:KEPT]
        elif not holds({taken[0]: screened[taken[0]]}, target):
            stale = []
        elif not stale:
            break
        if stale:
            screened.update(runner.supply(built(plan), stale))
            fresh.update(stale)
            continue
        point = taken[0]
        base = screened[point][0]
        if len(steps) == rounds:
            raise SizingError(f"bypass: {base:.2f} %/V at {point.label} after {rounds} steps")
        trials = runner.trials(built(plan), point, TRIAL_F)
        if not plan.densities:
            # the least density over the worst corners, each at its own line voltages
            measured = [runner.densities(built(plan), each) for each in kept]
            plan.densities = {name: min(values[name] for values in measured) for name in measured[0]}
        line, added = cheapest_step(trials, base, plan, target)
        plan.farads[line] = plan.farads.get(line, 0.0) + added
        steps.append({"corner": point.label, "figure_pct_per_v": base, "line": line, "added_pf": added * 1e12})
        log(f"bypass: {base:.2f} %/V at {point.label}, {added * 1e12:.2f} pF more on {line}")
        fresh = set()

    final = built(plan)
    settles = runner.startup(final, list(CAP_HIGH_POINTS))
    slowest = max(settles, key=settles.get)
    if settles[slowest] > STARTUP_LIMIT_US:
        raise SizingError(f"bypass: start-up takes {settles[slowest]:.1f} us at {slowest.label} with capacitors high")
    first = max(screened, key=lambda point: screened[point][0])
    tenth = max(screened, key=lambda point: screened[point][1])
    unbypassed = max(before, key=lambda point: before[point][0])
    record = {
        "target_pct_per_v": target,
        "limit_pct_per_v": SUPPLY_LIMIT,
        "before_pct_per_v": {"value": before[unbypassed][0], "at": unbypassed.label},
        "sens_1mhz_pct_per_v": {"value": screened[first][0], "at": first.label},
        "sens_10mhz_pct_per_v": {"value": screened[tenth][1], "at": tenth.label},
        "lines": {
            line: {
                "rail": RAILS[line],
                "capacitance_pf": plan.units(line) * plan.unit_farads(line) * 1e12,
                "units": plan.units(line),
                "mos_kind": MOS_KINDS[RAILS[line]],
                "mos_density_ff_per_um2": plan.densities[line] * 1e15,
                "area_um2": plan.units(line) * UNIT_UM ** 2,
            }
            for line in RAILS if plan.units(line)
        },
        "mim_density_ff_per_um2": plan.densities["mim"] * 1e15 if plan.densities else None,
        "steps": steps,
        "startup_cap_high_us": {"worst": settles[slowest], "at": slowest.label,
                                "least": min(settles.values()), "points": len(settles)},
        "supply_points": len(screened),
    }
    log(f"bypass: {screened[first][0]:.2f} %/V at {first.label}; start-up at most {settles[slowest]:.2f} us")
    return Result(final, plan, record)


def _with_corner(kit: Kit, deck: str, tree: BiasTree, point: Point, extra: list[str] = (),
                 wiring: Sequence[tuple[str, str, float]] = ()) -> str:
    corner = point.corner
    cells = netlist.bias_tree_netlist(tree, wiring=wiring)
    return spice.bench_at_corner(kit, deck, cells, corner.process, corner.temp, point.vdd, corner.res, extra)


class SpiceBenches:
    """The sign-off benches run by the sizer on the schematic, one deck a point.

    `wiring` holds capacitors (two core nets and farads) that every deck adds
    inside the core, for the drawn core's wiring.
    """

    def __init__(self, kit: Kit, jobs: int, wiring: Sequence[tuple[str, str, float]] = ()):
        self.kit = kit
        self.jobs = jobs
        self.wiring = tuple(wiring)
        self.runs = 0

    def _deck(self, deck: str, tree: BiasTree, point: Point, extra: list[str] = ()) -> str:
        return _with_corner(self.kit, deck, tree, point, extra, self.wiring)

    def _run(self, decks: list[str], names: list[list[str]]) -> list[dict[str, list[float]]]:
        folder = Path(tempfile.mkdtemp(prefix="aqueduct-bypass-"))
        runs = spice.run_many(decks, folder=folder, jobs=self.jobs, expect_each=names)
        shutil.rmtree(folder, ignore_errors=True)
        self.runs += len(decks)
        found = []
        for run, expected in zip(runs, names):
            for name in expected:
                if len(run.figures.get(name, [])) != 1:
                    raise SizingError(f"{name} printed {len(run.figures.get(name, []))} times, not once")
            found.append(run.figures)
        return found

    def supply(self, tree, points):
        names = ["sens_1mhz_pct_per_v", "sens_10mhz_pct_per_v"]
        decks = [self._deck(benches.supply_deck(), tree, point) for point in points]
        runs = self._run(decks, [names] * len(decks))
        return {point: (run[names[0]][0], run[names[1]][0]) for point, run in zip(points, runs)}

    def trials(self, tree, point, farads):
        lines = list(RAILS)
        decks = []
        for line in lines:
            rail = "vdd" if RAILS[line] == "VDD" else "0"
            trial = f"Ctrial {line_node(line)} {rail} {farads:g}"
            decks.append(self._deck(benches.supply_deck(), tree, point, [trial]))
        runs = self._run(decks, [["sens_1mhz_pct_per_v"]] * len(decks))
        return {line: run["sens_1mhz_pct_per_v"][0] for line, run in zip(lines, runs)}

    def densities(self, tree, point):
        # each line against its own rail, which is the MOS capacitor's gate to bulk
        rails = {"VSS": "0", "VDD": "v(vdd)"}
        lines = list(RAILS)
        deck = "\n".join([
            "* bias_tree line voltages", f"Vdd vdd 0 {{vdd}}", *benches.tree_instance("", "vdd"), ".control", "op",
            *[f"let v_{line.lower()} = v({line_node(line)}) - {rails[RAILS[line]]}" for line in lines],
            "print " + " ".join(f"v_{line.lower()}" for line in lines), ".endc", ".end",
        ])
        run = self._run([self._deck(deck, tree, point)], [[f"v_{line.lower()}" for line in lines]])[0]
        corner = point.corner
        found = {}
        for rail, kind in MOS_KINDS.items():
            mine = [line for line in lines if RAILS[line] == rail]
            mos = MosCapacitor("bypass_mos", kind, UNIT_UM, UNIT_UM)
            volts = [run[f"v_{line.lower()}"][0] for line in mine]
            farads = capacitance.capacitance(self.kit, mos, volts, corner.process, corner.res, corner.temp)
            found |= {line: value / mos.area for line, value in zip(mine, farads)}
        mim = MimCapacitor("bypass_mim", UNIT_UM, UNIT_UM)
        plate = capacitance.capacitance(self.kit, mim, [0.0], corner.process, corner.res, corner.temp)[0]
        self.runs += 1 + len(MOS_KINDS)
        return found | {"mim": plate / mim.area}

    def startup(self, tree, points):
        decks = [self._deck(benches.startup_deck(), tree, point) for point in points]
        runs = self._run(decks, [["settle_us"]] * len(decks))
        return {point: run["settle_us"][0] for point, run in zip(points, runs)}
