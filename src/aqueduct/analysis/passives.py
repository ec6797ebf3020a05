import json
import math
import os
import re
import shutil
import subprocess
import sys
from collections.abc import Iterable, Sequence
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import TypeVar

import numpy as np

from .. import spice
from .breakdown import implausible
from ..netlist import XHIGH_LENGTH_OFFSET, kit_kind
from ..pdk import Kit, KitError, ResistorData

XHIGH = "res_xhigh_po"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = spice.RESISTOR_CORNERS
SUPPLIES = (1.08, 1.2, 1.32)
STUDY_TEMPS = (-40.0, 85.0)
CROSSING_TEMPS = (-40.0, 27.0, 85.0)
CENTRE_TEMP = 27.0
WINDOW_UA = (0.6, 1.6)
OUTPUTS = 8
NETLISTS = ("bias_core.spice", "mirror_array.spice", "bias_tree.spice")
BENCH = Path("benches", "schematic", "headroom.sp")
EXPECT = ("iout_ua", "iq_ua")
MARGIN_PREFIX = "margin_"
RUNS = "runs"
RUN_FOLDER = re.compile(r"run\d{3,}")
GUIDED = "guided"
# the operating point's nets go to the raw file before the bench's own lets
OPERATING = re.compile(r"^(\s*op\b.*)$", re.M)

Key = TypeVar("Key")


class PassivesError(ValueError):
    pass


# netlist and bench text

def _stretch(line: str, factor: float, number: int) -> str:
    words = line.split()
    found = [index for index, word in enumerate(words) if word.lower().startswith("l=")]
    if len(found) != 1:
        raise PassivesError(f"line {number}: {XHIGH} instance without exactly one l=: {line.strip()!r}")
    index = found[0]
    try:
        length = float(words[index][2:])
    except ValueError:
        raise PassivesError(f"line {number}: l= of a {XHIGH} instance is not a length in um: {line.strip()!r}") from None
    if not (math.isfinite(length) and length > XHIGH_LENGTH_OFFSET):
        raise PassivesError(f"line {number}: {XHIGH} length {length} um leaves no body to stretch")
    words[index] = f"l={XHIGH_LENGTH_OFFSET + (length - XHIGH_LENGTH_OFFSET) * factor:.6g}"
    return " ".join(words)


def scale_xhigh(text: str, factor: float) -> str:
    """The netlist with every res_xhigh_po body scaled by `factor` through its length."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not (math.isfinite(factor) and factor > 0):
        raise PassivesError(f"resistor scale {factor!r} is not a positive number")
    lines, found = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if kit_kind(line) == XHIGH:
            line = _stretch(line, factor, number)
            found += 1
        lines.append(line)
    if not found:
        raise PassivesError(f"the netlist holds no {XHIGH} instance")
    return "\n".join(lines) + "\n"


def read_netlists(folder: Path) -> str:
    texts = []
    for name in NETLISTS:
        path = Path(folder) / name
        if not path.is_file():
            raise PassivesError(f"{path} is missing; run aqueduct build first")
        texts.append(path.read_text().rstrip("\n"))
    return "\n".join(texts) + "\n"


def split_bench(text: str) -> tuple[str, str]:
    title, _, body = text.partition("\n")
    if not title.startswith("*") or not spice.CONTROL_BLOCK.search(body):
        raise PassivesError("the bench must open with a title line and hold a .control block")
    return title, body


# points and their figures

@dataclass(frozen=True)
class Point:
    process: str
    res: str
    temp: float
    vdd: float
    scale: float = 1.0
    tc: str = "sim"

    @property
    def label(self) -> str:
        text = f"{self.process} {self.res} {self.temp:g} C {self.vdd:g} V"
        return text + (f" card TC x{self.scale:.5f}" if self.tc == "card" else "")


@dataclass(frozen=True)
class Outcome:
    point: Point
    run: str
    currents: tuple[float, ...]
    iq: float
    margins: dict[str, float]
    guided: bool = False


def point_deck(kit: Kit, bench: str, cells: str, point: Point, nodesets: dict[str, float] | None = None) -> str:
    title, body = split_bench(bench)
    if point.tc == "card":
        cells = scale_xhigh(cells, point.scale)
    elif point.scale != 1.0:
        raise PassivesError(f"{point.label}: a simulated point takes no resistor scale")
    body, count = OPERATING.subn(lambda match: f"{match[1]}\nwrite {spice.RAW_NAME}", body, count=1)
    if not count:
        raise PassivesError("the bench runs no operating point")
    sets = [f".nodeset v({net})={volts:.6g}" for net, volts in (nodesets or {}).items()]
    return spice.bench_at_corner(kit, f"{title} at {point.label}\n{body}", cells, point.process, point.temp,
                                 point.vdd, point.res, sets, guided=bool(sets))


def node_voltages(raw) -> dict[str, float]:
    """Every net of an operating point's raw file but the supply, by name."""
    found = {}
    for name in raw.get_trace_names():
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        if match and match[1].lower() != "vdd":
            value = float(np.real(raw.get_trace(name).get_wave()[0]))
            if not math.isfinite(value):
                raise PassivesError(f"net {match[1]} is {value}")
            found[match[1]] = value
    if not found:
        raise PassivesError("the raw file holds no net voltage")
    return found


def read_figures(figures: dict[str, list[float]]) -> tuple[tuple[float, ...], float, dict[str, float]]:
    """The output currents, quiescent current and headroom margins of one dc run."""
    currents = figures.get("iout_ua", [])
    if len(currents) != OUTPUTS:
        raise PassivesError(f"{len(currents)} iout_ua figures, expected {OUTPUTS}")
    quiescent = figures.get("iq_ua", [])
    if len(quiescent) != 1:
        raise PassivesError(f"{len(quiescent)} iq_ua figures, expected one")
    margins = {}
    for name, values in figures.items():
        if name.startswith(MARGIN_PREFIX):
            if len(values) != 1:
                raise PassivesError(f"{len(values)} {name} figures, expected one")
            margins[name] = values[0]
    if not margins:
        raise PassivesError(f"no {MARGIN_PREFIX}* figures")
    values = [*currents, quiescent[0], *margins.values()]
    if not all(math.isfinite(value) for value in values):
        raise PassivesError("a figure is NaN or infinite")
    return tuple(currents), quiescent[0], margins


def _fresh(folder: Path) -> None:
    # run folders of an earlier study are removed, so that a run that never
    # starts cannot be judged on an old log
    if not folder.exists():
        return
    stray = [path.name for path in folder.iterdir()
             if not (path.is_dir() and (RUN_FOLDER.fullmatch(path.name) or path.name == GUIDED))]
    if stray:
        raise PassivesError(f"{folder} holds {stray[0]}, which is no run folder; choose another output folder")
    shutil.rmtree(folder)


def _outcome(point: Point, run: spice.Run, name: str, guided: bool) -> tuple[Outcome, dict[str, float], list[str]]:
    try:
        currents, quiescent, margins = read_figures(run.figures)
        nets = node_voltages(run.raw)
    except PassivesError as error:
        raise PassivesError(f"{name} ({point.label}): {error}") from None
    return Outcome(point, name, currents, quiescent, margins, guided), nets, implausible(nets)


def guide_for(point: Point, plausible: dict[Point, dict[str, float]]) -> dict[str, float]:
    """Node sets from a plausible point at the same process, resistor corner and temperature, else the same temperature."""
    for same in (lambda other: (other.process, other.res, other.temp) == (point.process, point.res, point.temp),
                 lambda other: other.temp == point.temp):
        for other, nets in plausible.items():
            if same(other):
                return nets
    raise PassivesError(f"{point.label}: no plausible point to guide its operating point")


def run_points(kit: Kit, bench: str, cells: str, points: Sequence[Point], folder: Path, jobs: int) -> list[Outcome]:
    """Every point's figures; any failed run or missing figure fails the lot.

    The res_xhigh_po body's value falls at kilovolts across it, so ngspice can
    settle a bias branch with a node far outside the rails. Such a point is
    run again with node sets from a plausible one, and fails the lot if it
    stays false.
    """
    if not points:
        raise PassivesError("no points to run")
    decks = [point_deck(kit, bench, cells, point) for point in points]
    folder = Path(folder)
    _fresh(folder)
    runs = spice.run_many(decks, folder=folder, jobs=jobs, expect=EXPECT, raw=True)
    if len(runs) != len(points):
        raise PassivesError(f"{len(runs)} results for {len(points)} runs")
    outcomes, plausible, false = [], {}, []
    for index, (point, run) in enumerate(zip(points, runs)):
        outcome, nets, wrong = _outcome(point, run, f"{folder.name}/{Path(run.folder).name}", False)
        outcomes.append(outcome)
        if wrong:
            false.append(index)
        else:
            plausible[point] = nets
    if not false:
        return outcomes

    decks = [point_deck(kit, bench, cells, points[index], guide_for(points[index], plausible)) for index in false]
    again = folder / GUIDED
    runs = spice.run_many(decks, folder=again, jobs=jobs, expect=EXPECT, raw=True)
    for index, run in zip(false, runs):
        name = f"{folder.name}/{GUIDED}/{Path(run.folder).name}"
        outcome, _, wrong = _outcome(points[index], run, name, True)
        if wrong:
            raise PassivesError(f"{name} ({points[index].label}): false operating point after node sets, {wrong[0]}")
        outcomes[index] = outcome
    return outcomes


# least, greatest and the window

def least_and_greatest(items: Iterable[tuple[float, Key]]) -> tuple[tuple[float, Key], tuple[float, Key]]:
    """The (value, key) pairs of the least and greatest value; the first one wins a tie."""
    items = list(items)
    if not items:
        raise PassivesError("nothing to pick the least and greatest from")
    for value, key in items:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PassivesError(f"value {value!r} of {key!r} is not a finite number")
    least = min(items, key=lambda item: item[0])
    greatest = max(items, key=lambda item: item[0])
    return least, greatest


def inside_window(currents: Iterable[float], window: tuple[float, float] = WINDOW_UA) -> bool:
    currents = list(currents)
    if not currents:
        raise PassivesError("no currents to hold against the window")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in currents):
        raise PassivesError("a current is not a finite number")
    low, high = window
    return all(low <= value <= high for value in currents)


def _current(value: float, where: tuple[Outcome, int]) -> dict:
    outcome, index = where
    return {"iout_ua": value, "output": f"out{index + 1}", "point": outcome.point.label, "run": outcome.run}


def window_summary(outcomes: Sequence[Outcome]) -> dict:
    currents = [(value, (outcome, index)) for outcome in outcomes for index, value in enumerate(outcome.currents)]
    least, greatest = least_and_greatest(currents)
    return {
        "least": _current(*least),
        "greatest": _current(*greatest),
        "inside_window": inside_window(value for value, _ in currents),
    }


def point_row(outcome: Outcome) -> dict:
    least, greatest = least_and_greatest((value, index) for index, value in enumerate(outcome.currents))
    margin, _ = least_and_greatest((value, name) for name, value in outcome.margins.items())
    return {
        "run": outcome.run,
        "point": outcome.point.label,
        **asdict(outcome.point),
        "iout_ua": list(outcome.currents),
        "least_ua": least[0],
        "least_output": f"out{least[1] + 1}",
        "greatest_ua": greatest[0],
        "greatest_output": f"out{greatest[1] + 1}",
        "iq_ua": outcome.iq,
        "least_margin_v": margin[0],
        "least_margin": margin[1],
        "margins_v": outcome.margins,
        "inside_window": inside_window(outcome.currents),
        "guided": outcome.guided,
    }


# run record

def _first_line(command: list[str], match: str) -> str:
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError:
        return "not available"
    if result.returncode != 0:
        return "not available"
    for line in result.stdout.splitlines():
        if match in line:
            return line.strip(" *")
    return "not available"


def run_record(command: str, runs: int) -> dict:
    return {
        "command": command,
        "commit": _first_line(["git", "rev-parse", "--short", "HEAD"], ""),
        "ngspice": _first_line(["ngspice", "-v"], "ngspice-").split(" : ")[0],
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "runs": runs,
    }


def _made_by(record: dict, rows: list[dict]) -> str:
    guided = [row["point"] for row in rows if row["guided"]]
    text = (f"Made by `{record['command']}` at commit {record['commit']} with {record['ngspice']} on "
            f"{record['date']}, {record['runs']} runs of the headroom bench. The run column names each run's folder "
            "under this one.")
    if guided:
        verb = "was" if len(guided) == 1 else "were"
        text += (f" {len(guided)} of them first settled with a net outside -0.3 to 1.6 V, a false operating "
                 f"point of the res_xhigh_po model, and {verb} run again with node sets from a plausible point "
                 f"(under {RUNS}/{GUIDED}): {', '.join(guided)}.")
    return text


def _table(headers: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def write_report(report: dict, text: str, folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "report.md").write_text(text)


# resistor TC study

def xhigh_sheet(data: ResistorData, res: str) -> float:
    try:
        return data.sheets[XHIGH].at(res)
    except KitError as error:
        raise PassivesError(str(error)) from None


def card_scale(data: ResistorData, res: str, temp: float) -> float:
    """The card's TC of res_xhigh_po at `temp` over its value at 27 C, at the corner's sheet resistance."""
    sheet = xhigh_sheet(data, res)
    return data.card_tc(XHIGH, temp, sheet) / data.card_tc(XHIGH, CENTRE_TEMP, sheet)


def study_points(data: ResistorData) -> list[Point]:
    points = []
    for process in PROCESSES:
        for res in RESISTOR_CORNERS:
            for temp in STUDY_TEMPS:
                for vdd in SUPPLIES:
                    points.append(Point(process, res, temp, vdd))
                    points.append(Point(process, res, temp, vdd, card_scale(data, res, temp), "card"))
    return points


def resistor_tc_study(kit: Kit, bench: str, cells: str, folder: Path, jobs: int, command: str) -> dict:
    data = kit.resistors()
    scale_xhigh(cells, 1.0)
    points = study_points(data)
    outcomes = run_points(kit, bench, cells, points, Path(folder) / RUNS, jobs)
    report = {
        "run": run_record(command, len(points)),
        "window_ua": list(WINDOW_UA),
        "normalised_to_c": CENTRE_TEMP,
        "scales": [{"res": res, "sheet_ohm_sq": xhigh_sheet(data, res),
                    **{f"{temp:g}": card_scale(data, res, temp) for temp in STUDY_TEMPS}} for res in RESISTOR_CORNERS],
        "sim": window_summary([outcome for outcome in outcomes if outcome.point.tc == "sim"]),
        "card": window_summary([outcome for outcome in outcomes if outcome.point.tc == "card"]),
        "points": [point_row(outcome) for outcome in outcomes],
    }
    write_report(report, study_markdown(report), Path(folder))
    return report


def study_markdown(report: dict) -> str:
    lines = [
        "# Resistor TC of bias_tree",
        "",
        _made_by(report["run"], report["points"]),
        "",
        "ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, so every res_xhigh_po body is "
        "stretched through its length by the card's 1 + tc1 dT + tc2 dT^2 at the sheet resistance of the "
        "point's resistor corner. The factor is divided by its own value at 27 C, because the design is "
        "centred on the simulated current at 27 C. res_generic_nd keeps the TC that ngspice gives it.",
        "",
        "## Window",
        "",
    ]
    rows = []
    for mode, label in (("sim", "as simulated"), ("card", "card TC")):
        summary = report[mode]
        row = [label]
        for end in ("least", "greatest"):
            figure = summary[end]
            row += [f"{figure['iout_ua']:.4f}", figure["output"], figure["point"], figure["run"]]
        rows.append(row + [_yes(summary["inside_window"])])
    low, high = report["window_ua"]
    lines += _table(["resistor TC", "least uA", "output", "point", "run", "greatest uA", "output", "point", "run",
                     f"inside {low:g} to {high:g} uA"], rows)
    lines += ["", "## Length factors", ""]
    rows = [[row["res"], f"{row['sheet_ohm_sq']:g}", *(f"{row[f'{temp:g}']:.5f}" for temp in STUDY_TEMPS)]
            for row in report["scales"]]
    lines += _table(["resistor corner", "sheet ohm/sq", *(f"{temp:g} C" for temp in STUDY_TEMPS)], rows)
    lines += ["", "## Points", ""]
    rows = [[row["run"], row["process"], row["res"], f"{row['temp']:g}", f"{row['vdd']:g}", row["tc"],
             f"{row['scale']:.5f}", f"{row['least_ua']:.4f}", f"{row['greatest_ua']:.4f}", _yes(row["inside_window"])]
            for row in report["points"]]
    lines += _table(["run", "process", "res", "T C", "vdd V", "TC", "length factor", "least uA", "greatest uA",
                     "inside"], rows)
    return "\n".join(lines) + "\n"


# crossings

def crossing_points() -> list[Point]:
    points = [Point("ss", "nom", -40.0, 1.08), Point("ff", "nom", 85.0, 1.08)]
    for res in ("high", "low"):
        for process in PROCESSES:
            for temp in CROSSING_TEMPS:
                for vdd in SUPPLIES:
                    points.append(Point(process, res, temp, vdd))
    return points


def crossings_study(kit: Kit, bench: str, cells: str, folder: Path, jobs: int, command: str) -> dict:
    points = crossing_points()
    outcomes = run_points(kit, bench, cells, points, Path(folder) / RUNS, jobs)
    rows = [point_row(outcome) for outcome in outcomes]
    margin, _ = least_and_greatest((row["least_margin_v"], row) for row in rows)
    summary = window_summary(outcomes)
    summary["least_margin"] = {"margin_v": margin[0], "margin": margin[1]["least_margin"],
                               "point": margin[1]["point"], "run": margin[1]["run"]}
    report = {
        "run": run_record(command, len(points)),
        "window_ua": list(WINDOW_UA),
        "summary": summary,
        "points": rows,
    }
    write_report(report, crossings_markdown(report), Path(folder))
    return report


def crossings_markdown(report: dict) -> str:
    summary = report["summary"]
    low, high = report["window_ua"]
    lines = [
        "# bias_tree at the process and resistor crossings",
        "",
        _made_by(report["run"], report["points"]),
        "",
        "Every run is as simulated, with no resistor TC applied by hand. "
        f"Every output is inside {low:g} to {high:g} uA at every point: {_yes(summary['inside_window'])}.",
        "",
        "## Extremes",
        "",
    ]
    rows = [[f"least current, {summary['least']['output']}", f"{summary['least']['iout_ua']:.4f} uA",
             summary["least"]["point"], summary["least"]["run"]],
            [f"greatest current, {summary['greatest']['output']}", f"{summary['greatest']['iout_ua']:.4f} uA",
             summary["greatest"]["point"], summary["greatest"]["run"]],
            [f"least margin, {summary['least_margin']['margin']}", f"{summary['least_margin']['margin_v']:.4f} V",
             summary["least_margin"]["point"], summary["least_margin"]["run"]]]
    lines += _table(["figure", "value", "point", "run"], rows)
    lines += ["", "## Points", ""]
    rows = [[row["run"], row["process"], row["res"], f"{row['temp']:g}", f"{row['vdd']:g}", f"{row['least_ua']:.4f}",
             f"{row['greatest_ua']:.4f}", f"{row['iq_ua']:.3f}", f"{row['least_margin_v']:.4f}", row["least_margin"],
             _yes(row["inside_window"])]
            for row in report["points"]]
    lines += _table(["run", "process", "res", "T C", "vdd V", "least uA", "greatest uA", "iq uA", "least margin V",
                     "margin", "inside"], rows)
    return "\n".join(lines) + "\n"


# entry point

def command(name: str, out: Path, jobs: int | None, netlists: Path, bench_path: Path, line: str) -> int:
    """`aqueduct study resistor-tc` and `aqueduct crossings`; 1 when a run or an input fails."""
    jobs = jobs or len(os.sched_getaffinity(0))
    try:
        if not bench_path.is_file():
            raise PassivesError(f"{bench_path} is missing")
        bench = bench_path.read_text()
        cells = read_netlists(netlists)
        if name == "resistor-tc":
            report = resistor_tc_study(Kit.load(), bench, cells, out, jobs, line)
            summaries = [("as simulated", report["sim"]), ("card TC", report["card"])]
        elif name == "crossings":
            report = crossings_study(Kit.load(), bench, cells, out, jobs, line)
            summaries = [("crossings", report["summary"])]
        else:
            raise PassivesError(f"no study named {name!r}")
    except (PassivesError, spice.SpiceError, KitError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for label, summary in summaries:
        least, greatest = summary["least"], summary["greatest"]
        print(f"{label}: least {least['iout_ua']:.4f} uA at {least['point']} ({least['run']}), "
              f"greatest {greatest['iout_ua']:.4f} uA at {greatest['point']} ({greatest['run']}), "
              f"inside the window {_yes(summary['inside_window'])}")
        if "least_margin" in summary:
            margin = summary["least_margin"]
            print(f"least margin {margin['margin_v']:.4f} V ({margin['margin']}) at {margin['point']} ({margin['run']})")
    print(f"wrote {out / 'report.json'} and {out / 'report.md'}")
    return 0
