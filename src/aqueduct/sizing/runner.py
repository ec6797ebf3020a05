import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .. import benches, netlist, spice
from ..blocks import BiasTree
from ..pdk import Kit, ResistorData
from .common import PROCESSES, TEMPS, VDD_LOW, XHIGH, SizingError

PLAUSIBLE_UA = (0.2, 5.0)
PLAUSIBLE_V = 2.0
SENSE_OFF_V = 0.1
RUNNING_NODES_V = {"ng": 0.55, "nc1": 0.75, "nc2": 0.8, "d1": 0.12, "d2": 0.17, "s2": 0.05, "sn": 0.0}


class Corner(NamedTuple):
    """A library section at a temperature, with its resistors and capacitors at their own corner."""

    process: str
    temp: float
    res: str = "nom"

    @property
    def label(self) -> str:
        if self.res == "nom":
            return f"{self.process} {self.temp:g}"
        return f"{self.process} res {self.res} {self.temp:g}"


@dataclass(frozen=True)
class Case:
    tag: str
    tree: BiasTree
    vdd: float
    res_scale: float = 1.0
    copy_scale: float = 1.0


def implausible(result: dict) -> str:
    """Why an operating point cannot be the running block, or an empty string."""
    currents = result["iout_ua"]
    if not all(PLAUSIBLE_UA[0] < value < PLAUSIBLE_UA[1] for value in currents):
        return f"output currents {min(currents):.3g} to {max(currents):.3g} uA"
    if result["vsn_v"] > SENSE_OFF_V:
        return f"sense node at {result['vsn_v']:.3f} V"
    if not all(abs(value) < PLAUSIBLE_V for value in result["margins"].values()):
        return "a headroom margin beyond the supply"
    return ""


class TreeRunner:
    """Operating points of several variants of the block, one deck a case."""

    def __init__(self, kit: Kit, jobs: int | None = None):
        self.kit = kit
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.runs = 0

    def deck(self, corner: Corner, cases: list[Case], hint: bool = False) -> tuple[str, list[str]]:
        lines = [
            f"* bias tree sizing, {corner.label} C",
            *spice.corner_lines(self.kit, corner.process, corner.res),
            *spice.SOLVER_OPTIONS,
            f".temp {corner.temp:g}",
        ]
        for case in cases:
            lines.append(netlist.bias_tree_netlist(case.tree, case.res_scale, case.copy_scale, tag=f"_{case.tag}"))
        for case in cases:
            lines.append(f"Vs{case.tag} s{case.tag} 0 {case.vdd:g}")
            lines += benches.tree_instance(f"{case.tag}", f"s{case.tag}", cell=f"bias_tree_{case.tag}")
            if hint:
                top = f"x{case.tag}dut"
                sets = {f"{top}.xcore.pg": case.vdd - 0.55, f"{top}.xcore.pc": case.vdd - 0.8, f"{top}.ncas": 0.65}
                sets.update({f"{top}.xcore.{net}": volts for net, volts in RUNNING_NODES_V.items()})
                lines.append(".nodeset " + " ".join(f"v({net})={volts:.3f}" for net, volts in sets.items()))
        lines += [".control", "op"]
        names = []
        for case in cases:
            tag = case.tag
            lines += benches.margin_lines(tag, f"s{tag}", suffix=f"_{tag}")
            for k in range(1, benches.OUTPUTS + 1):
                lines.append(f"let i{k}_{tag} = i(v{tag}m{k})")
            lines.append(f"let idd_{tag} = -i(vs{tag})")
            lines.append(f"let vsn_{tag} = v(x{tag}dut.xcore.sn)")
            case_names = [f"{m}_{tag}" for m in benches.MARGINS]
            case_names += [f"i{k}_{tag}" for k in range(1, benches.OUTPUTS + 1)] + [f"idd_{tag}", f"vsn_{tag}"]
            lines.append("print " + " ".join(case_names))
            names += case_names
        lines += [".endc", ".end"]
        return "\n".join(lines), names

    @staticmethod
    def read(figures: dict, corner: Corner, cases: list[Case]) -> dict[str, dict]:
        found = {}
        for case in cases:
            tag = case.tag

            def value(name):
                values = figures[f"{name}_{tag}".lower()]
                if len(values) != 1:
                    raise SizingError(f"{name} of case {tag} printed {len(values)} times at {corner.label} C")
                return values[0]

            found[tag] = {
                "margins": {m: value(m) for m in benches.MARGINS},
                "iout_ua": [value(f"i{k}") * 1e6 for k in range(1, benches.OUTPUTS + 1)],
                "idd_ua": value("idd") * 1e6,
                "vsn_v": value("vsn"),
            }
        return found

    def run(self, jobs: list[tuple[Corner, list[Case]]]) -> dict[Corner, dict[str, dict]]:
        # one case a deck: with several copies in one deck ngspice's gmin
        # stepping drove the res_xhigh_po body expression out of range, and
        # source stepping alone stalled for minutes at fs 85 C
        singles = [(corner, [case]) for corner, cases in jobs for case in cases]
        folder = Path(tempfile.mkdtemp(prefix="aqueduct-tree-"))
        results: dict = {}

        def batch(indices: list[int], hint: bool) -> list[tuple[int, dict, str]]:
            decks = [self.deck(*singles[index], hint) for index in indices]
            runs = spice.run_many([text for text, _ in decks], folder=folder / ("hinted" if hint else "plain"),
                                  jobs=self.jobs, expect_each=[names for _, names in decks])
            out = []
            for index, run in zip(indices, runs):
                found = self.read(run.figures, *singles[index])
                trouble = "; ".join(f"case {tag}: {why}" for tag, result in found.items() if (why := implausible(result)))
                out.append((index, found, trouble))
            return out

        retry = []
        for index, found, trouble in batch(list(range(len(singles))), hint=False):
            if trouble:
                retry.append(index)
            else:
                results.setdefault(singles[index][0], {}).update(found)

        # Newton can settle where node voltages run far below VSS, which the
        # schematic allows because its devices carry no junction areas; a node
        # set near the running state takes it back
        if retry:
            for index, found, trouble in batch(retry, hint=True):
                if trouble:
                    corner, _ = singles[index]
                    raise SizingError(f"{trouble} at {corner.label} C (decks kept in {folder})")
                results.setdefault(singles[index][0], {}).update(found)
        shutil.rmtree(folder, ignore_errors=True)
        self.runs += len(singles)
        return results


# the process corners at both temperature ends with nominal resistors, and
# crossed with both resistor corners
PROCESS_CORNERS = tuple(Corner(process, temp) for process in PROCESSES for temp in TEMPS)
CROSSED_CORNERS = tuple(Corner(process, temp, res) for res in spice.RESISTOR_CORNERS
                        for process in PROCESSES for temp in TEMPS)

# modes of a headroom case: s with the simulator's resistor TC, k with the
# card's, and x with the array fed 3 sigma above its nominal current
MODES = ("s", "k", "sx", "kx")


def case_words(tag: str) -> str:
    words = []
    words.append("card TC" if "k" in tag[1:] else "sim TC")
    if "x" in tag[1:]:
        words.append("+3 sigma")
    return ", ".join(words)


def card_scale(data: ResistorData, corner: Corner) -> float:
    """res_xhigh_po's card TC at the corner's temperature and sheet resistance."""
    if corner.res == "nom":
        return data.card_tc(XHIGH, corner.temp)
    return data.card_tc(XHIGH, corner.temp, data.sheets[XHIGH].at(corner.res))


def headroom_runs(runner: TreeRunner, variants: list[tuple[str, BiasTree]], sigma_scale: float,
                  corners: list[Corner], modes=MODES) -> dict[Corner, dict[str, dict]]:
    """Every variant at every corner, at 1.08 V, in each mode."""
    data = runner.kit.resistors()
    jobs = []
    for corner in corners:
        card = card_scale(data, corner)
        cases = []
        for tag, tree in variants:
            for mode in modes:
                cases.append(Case(
                    f"{tag}{mode}", tree, VDD_LOW,
                    res_scale=card if "k" in mode else 1.0,
                    copy_scale=sigma_scale if "x" in mode else 1.0,
                ))
        jobs.append((corner, cases))
    return runner.run(jobs)
