import math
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
# a node further than this outside the rails marks a false operating point
NODE_SPARE_V = 0.1
# operating-point starts, tried in turn on a false point: source stepping from
# zero, Newton from zero, Newton from node sets near the running state
STARTS = ("stepped", "direct", "hinted")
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


def node_range(raw) -> dict[str, tuple[str, float]]:
    """The lowest and the highest node voltage of an operating point's raw file, with their nodes."""
    volts = {}
    for name in raw.get_trace_names():
        if name.lower().startswith("v("):
            values = raw.get_trace(name).get_wave(0)
            if len(values) != 1:
                raise SizingError(f"node {name} has {len(values)} values, not one operating point")
            volts[name[2:-1]] = float(values[0])
    if not volts:
        raise SizingError("the operating point's raw file holds no node voltages")
    low = min(volts, key=volts.__getitem__)
    high = max(volts, key=volts.__getitem__)
    return {"low": (low, volts[low]), "high": (high, volts[high])}


def implausible(result: dict, vdd: float | None = None) -> str:
    """Why an operating point cannot be the running block, or an empty string.

    With `vdd`, a node more than NODE_SPARE_V outside the rails is a false point
    (kilovolt res_xhigh_po bodies have settled with plausible output currents).
    """
    if vdd is not None:
        (low, low_v), (high, high_v) = result["nodes"]["low"], result["nodes"]["high"]
        if not (math.isfinite(low_v) and low_v >= -NODE_SPARE_V):
            return f"node {low} at {low_v:.4g} V"
        if not (math.isfinite(high_v) and high_v <= vdd + NODE_SPARE_V):
            return f"node {high} at {high_v:.4g} V"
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
        self.reruns = 0

    def deck(self, corner: Corner, cases: list[Case], start: str = "stepped") -> tuple[str, list[str]]:
        if start not in STARTS:
            raise SizingError(f"operating-point start {start!r} is not one of {', '.join(STARTS)}")
        hint = start == "hinted"
        lines = [
            f"* bias tree sizing, {corner.label} C",
            *spice.corner_lines(self.kit, corner.process, corner.res),
            *(spice.SOLVER_OPTIONS if start == "stepped" else spice.GUIDED_OPTIONS),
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
        # every node is written out, so that a false point is seen wherever it sits
        lines += [".control", "op", f"write {spice.RAW_NAME}"]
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
    def read(figures: dict, corner: Corner, cases: list[Case], raw=None) -> dict[str, dict]:
        """Each case's figures; with a raw file, also the deck's extreme nodes, which one-case decks share."""
        nodes = node_range(raw) if raw is not None else None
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
            if nodes is not None:
                found[tag]["nodes"] = nodes
        return found

    def run(self, jobs: list[tuple[Corner, list[Case]]], false_ok: bool = False) -> dict[Corner, dict[str, dict]]:
        """Every case's figures. A case false from every start fails the run, or with
        `false_ok` comes back as {"false": why} and is never read as a margin."""
        # one case a deck: with several copies in one deck ngspice's gmin
        # stepping drove the res_xhigh_po body expression out of range, and
        # source stepping alone stalled for minutes at fs 85 C
        singles = [(corner, [case]) for corner, cases in jobs for case in cases]
        folder = Path(tempfile.mkdtemp(prefix="aqueduct-tree-"))
        results: dict = {}

        def batch(indices: list[int], start: str) -> list[tuple[int, dict, str]]:
            decks = [self.deck(*singles[index], start) for index in indices]
            runs = spice.run_many([text for text, _ in decks], folder=folder / start,
                                  jobs=self.jobs, expect_each=[names for _, names in decks], raw=True)
            out = []
            for index, run in zip(indices, runs):
                corner, cases = singles[index]
                found = self.read(run.figures, corner, cases, run.raw)
                trouble = "; ".join(f"case {case.tag}: {why}" for case in cases
                                    if (why := implausible(found[case.tag], case.vdd)))
                out.append((index, found, trouble))
            return out

        # Newton can settle where nodes run far outside the rails (a res_xhigh_po
        # body at kilovolts, whose voltage coefficient makes room for a false
        # point). Such a case is run again from the next start: Newton straight
        # from zero, then from node sets near the running state. A point that
        # stays false is never taken as a margin
        retry = list(range(len(singles)))
        for attempt, start in enumerate(STARTS):
            if attempt:
                self.reruns += len(retry)
            following = []
            for index, found, trouble in batch(retry, start):
                if trouble:
                    following.append((index, trouble))
                else:
                    results.setdefault(singles[index][0], {}).update(found)
            retry = [index for index, _ in following]
            if not retry:
                break
        else:
            if not false_ok:
                index, trouble = following[0]
                corner, _ = singles[index]
                raise SizingError(f"{trouble} at {corner.label} C from every start (decks kept in {folder})")
            for index, trouble in following:
                corner, cases = singles[index]
                results.setdefault(corner, {}).update({case.tag: {"false": trouble} for case in cases})
        shutil.rmtree(folder, ignore_errors=True)
        return results


# the process corners at both temperature ends with nominal resistors, and
# crossed with both resistor corners
PROCESS_CORNERS = tuple(Corner(process, temp) for process in PROCESSES for temp in TEMPS)
CROSSED_CORNERS = tuple(Corner(process, temp, res) for res in spice.RESISTOR_CORNERS
                        for process in PROCESSES for temp in TEMPS)

# modes of a headroom case: s with the simulator's resistor TC, k with the
# card's, and x with the array fed 3 sigma above its nominal current
MODES = ("s", "k", "sx", "kx")


class HeadCase(NamedTuple):
    """A judged headroom case: a corner at 1.08 V in one mode."""

    corner: Corner
    mode: str

    @property
    def label(self) -> str:
        return f"{self.corner.label} {case_words('_' + self.mode)}"


JUDGED_CASES = tuple(HeadCase(corner, mode) for corner in CROSSED_CORNERS for mode in MODES)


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


def case_runs(runner: TreeRunner, variants: list[tuple[str, BiasTree, float]],
              cases: list[HeadCase], false_ok: bool = False) -> list[dict[HeadCase, dict]]:
    """Each variant, given as its tag, its tree and its copy's +3 sigma scale, at each case."""
    if not cases or not variants:
        raise SizingError("no headroom cases or no variants to run")
    data = runner.kit.resistors()
    modes_by_corner: dict[Corner, list[str]] = {}
    for case in cases:
        if case.mode not in MODES:
            raise SizingError(f"headroom mode {case.mode!r} is not one of {', '.join(MODES)}")
        modes_by_corner.setdefault(case.corner, []).append(case.mode)
    jobs = []
    for corner, modes in modes_by_corner.items():
        card = card_scale(data, corner)
        jobs.append((corner, [
            Case(f"{tag}{mode}", tree, VDD_LOW, res_scale=card if "k" in mode else 1.0,
                 copy_scale=scale if "x" in mode else 1.0)
            for tag, tree, scale in variants for mode in modes
        ]))
    found = runner.run(jobs, false_ok)
    return [{case: found[case.corner][f"{tag}{case.mode}"] for case in cases} for tag, _, _ in variants]
