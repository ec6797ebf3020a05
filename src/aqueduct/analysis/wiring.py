import json
import math
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

from .. import benches, netlist, spice
from ..blocks import BiasCore, BiasTree
from ..pdk import COMBINED, FIXED_WIDTH_MODELS, Kit, KitError, spice_statements
from ..sizing.bypass import KEPT, SUPPLY_POINTS, SUPPLY_TARGET, Point, SpiceBenches, holds, line_node, size_bypass
from ..sizing.common import SizingError
from .circuit import CircuitError, inventory

CELL = "bias_core"
LINES = ("IREF", "NCAS", "ng", "s2", "PG", "PC")
RAILS = ("VDD", "VSS")
# Magic names the substrate VSUBS where no label reaches it; the p-tap ring
# ties it to VSS, and a net 0 would be the benches' VSS anyway
SUBSTRATE = ("VSUBS", "0")
EXTRACTED = Path("build", "extracted", f"{CELL}.spice")
FEMTO = 1e-15

# the junction reading: one operating point at the nominal corner
JUNCTION_CORNER = ("tt", 27.0, 1.2)
# capbd and capbs are the junction capacitances; BSIM4's cbd and cbs are the
# bulk row of the charge matrix (-dQb/dVd), a fraction of a fF of the wrong sign
JUNCTION_PARAMETERS = {"drain": "capbd", "source": "capbs"}
BULK_RAILS = {"vdd": "VDD", "0": "VSS"}

MOST_JOBS = 4
LARGEST_OTHERS = 3

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?f?", re.I)
SUBCIRCUIT = re.compile(rf"^\.subckt\s+{CELL}\s.*?^\.ends\b[^\n]*", re.M | re.S | re.I)


class WiringError(RuntimeError):
    pass


# extracted netlist

def farads(text: str, line: str) -> float:
    """A capacitor value in farads, with or without a SPICE scale suffix."""
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"value {text!r} is not a number in: {line}")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"value {text!r} is not a capacitance in: {line}")
    return value


@dataclass(frozen=True)
class Extracted:
    path: Path
    text: str
    ports: tuple[str, ...]
    capacitors: tuple[tuple[str, str, float], ...]

    def unwired(self) -> "Extracted":
        """The same core without its wiring capacitors, which parts wiring from the drawn devices."""
        kept, dropping = [], False
        for line in self.text.splitlines():
            word = line.strip()[:1]
            if word != "+":
                dropping = word in ("C", "c")
            if not dropping:
                kept.append(line)
        return replace(self, text="\n".join(kept) + "\n", capacitors=())

    def subcircuit(self, added: list[str] = ()) -> str:
        """The extracted subcircuit, with added lines before its end."""
        body = SUBCIRCUIT.search(self.text)[0].splitlines()
        return "\n".join(body[:-1] + list(added) + body[-1:])


def read_extracted(path: Path) -> Extracted:
    """The extracted core's ports and every capacitor of it; anything unread fails."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist {path}")
    text = path.read_text(errors="replace")
    blocks = SUBCIRCUIT.findall(text)
    if len(blocks) != 1:
        raise WiringError(f"{path} holds {len(blocks)} subcircuits {CELL}, not one")

    lines = spice_statements(blocks[0])
    ports = tuple(lines[0].split()[2:])
    capacitors = []
    for statement in lines[1:-1]:
        if statement[0] not in "Cc":
            continue
        words = statement.split()
        if len(words) != 4:
            raise WiringError(f"capacitor line does not read as name, two nets and a value in {path}: {statement}")
        capacitors.append((words[1], words[2], farads(words[3], statement)))
    if not capacitors:
        raise WiringError(f"{path} holds no wiring capacitors")
    return Extracted(path, text, ports, tuple(capacitors))


def rail_of(net: str) -> str | None:
    if net.upper() in RAILS:
        return net.upper()
    if net.upper() in SUBSTRATE:
        return "VSS"
    return None


def wiring(extracted: Extracted, lines: tuple[str, ...] = LINES) -> dict[str, dict]:
    """Each line's wiring capacitance to VDD, to VSS and to every other net together, in fF."""
    found = {}
    for line in lines:
        to = {"VDD": 0.0, "VSS": 0.0}
        others: dict[str, float] = {}
        seen = False
        for first, second, value in extracted.capacitors:
            if line.lower() not in (first.lower(), second.lower()):
                continue
            seen = True
            far = second if first.lower() == line.lower() else first
            rail = rail_of(far)
            if rail:
                to[rail] += value
            else:
                others[far] = others.get(far, 0.0) + value
        if not seen:
            raise WiringError(f"no wiring capacitance on {line} in {extracted.path}")
        largest = sorted(others, key=others.get, reverse=True)[:LARGEST_OTHERS]
        found[line] = {
            "vdd_ff": to["VDD"] / FEMTO,
            "vss_ff": to["VSS"] / FEMTO,
            "other_ff": sum(others.values()) / FEMTO,
            "largest_others_ff": {net: others[net] / FEMTO for net in largest},
        }
    return found


# junctions of the schematic

def junction_deck(kit: Kit, cells: str, lines: tuple[str, ...] = LINES) -> tuple[str, list[dict]]:
    """An operating point that prints the junction of every drain and source on the lines, and the lines' voltages."""
    top = benches.tree_instance("", "vdd")
    nodes = {line_node(line): line for line in lines}
    terms = []
    for device in inventory(cells, top):
        if device.is_resistor:
            continue
        for terminal, net in (("drain", device.nets[0]), ("source", device.nets[2])):
            if net not in nodes:
                continue
            bulk = device.nets[3]
            if bulk not in BULK_RAILS:
                raise WiringError(f"{device.path} has its bulk on {bulk}, not on a rail")
            terms.append({"line": nodes[net], "device": device.path, "terminal": terminal,
                          "bulk": BULK_RAILS[bulk], "probe": device.parameter(JUNCTION_PARAMETERS[terminal])})

    body = ["* bias_tree junctions on the lines", "Vdd vdd 0 {vdd}", *top, ".control", "op"]
    for index, term in enumerate(terms):
        term["name"] = f"junction{index}"
        body += [f"let {term['name']} = {term['probe']}", f"print {term['name']}"]
    for node, line in nodes.items():
        body += [f"let v_{line.lower()} = v({node})", f"print v_{line.lower()}"]
    body += [".endc", ".end"]
    process, temp, vdd = JUNCTION_CORNER
    return spice.bench_at_corner(kit, "\n".join(body), cells, process, temp, vdd), terms


def line_junctions(kit: Kit, cells: str, folder: Path, lines: tuple[str, ...] = LINES) -> dict[str, dict]:
    """Drain and source junction capacitance on each line in fF, by the bulk rail of the device."""
    deck, terms = junction_deck(kit, cells, lines)
    names = [term["name"] for term in terms] + [f"v_{line.lower()}" for line in lines]
    figures = spice.run_many([deck], folder=folder, jobs=1, expect=names)[0].figures
    for name in names:
        if len(figures[name]) != 1:
            raise WiringError(f"{name} printed {len(figures[name])} times, not once")

    found = {}
    for line in lines:
        mine = [term for term in terms if term["line"] == line]
        if not mine:
            raise WiringError(f"no drain or source on {line} in the schematic")
        entry = {f"{rail.lower()}_bulk_ff": 0.0 for rail in RAILS}
        entry["devices"] = []
        for term in mine:
            value = figures[term["name"]][0] / FEMTO
            entry[f"{term['bulk'].lower()}_bulk_ff"] += value
            entry["devices"].append({"device": term["device"], "terminal": term["terminal"],
                                     "bulk": term["bulk"], "ff": value})
        entry["volts"] = figures[f"v_{line.lower()}"][0]
        found[line] = entry
    return found


# the extracted core in the benches

def kit_include(kit: Kit) -> str:
    # the extracted core carries the fixed-width res_xhigh_po cells, which the benches' continuous models leave out
    path = kit.root / COMBINED / FIXED_WIDTH_MODELS
    if not path.is_file():
        raise WiringError(f"missing model file {path}")
    return f'.include "{path}"'


def swap_core(deck: str, extracted: Extracted, drawn: set[str], include: str) -> str:
    """The deck with the extracted core in place of the schematic's.

    Lines of the schematic's core that are not in `drawn` are bypass that the
    stage added; they are carried into the extracted core, and anything else
    fails.
    """
    blocks = list(SUBCIRCUIT.finditer(deck))
    if len(blocks) != 1:
        raise WiringError(f"the deck holds {len(blocks)} subcircuits {CELL}, not one")
    block = blocks[0]
    added = [line for line in block[0].splitlines() if line.strip() and line not in drawn]
    # the extracted core holds its own wiring, so the table's capacitors are never carried into it
    wired = [line for line in added if line.startswith(netlist.WIRING_PREFIX)]
    if wired:
        raise WiringError(f"the deck carries the wiring table's capacitors into the extracted core: {wired[0]}")
    foreign = [line for line in added if not netlist.is_capacitor(line)]
    if foreign:
        raise WiringError(f"the schematic's core differs from the drawn one in more than bypass: {foreign[0]}")
    return deck[:block.start()] + include + "\n" + extracted.subcircuit(added) + deck[block.end():]


def drawn_lines(tree: BiasTree) -> set[str]:
    return set(netlist.bias_core(bare(tree).core).splitlines())


def bare(tree: BiasTree) -> BiasTree:
    """The tree without bypass, whose drawn units the extracted core holds already."""
    return replace(tree, core=replace(tree.core, bypass=[]))


class ExtractedBenches(SpiceBenches):
    """The bypass stage's benches with the extracted core in place of the schematic's, and no wiring table."""

    def __init__(self, kit: Kit, jobs: int, extracted: Extracted, tree: BiasTree):
        super().__init__(kit, jobs)
        if tuple(port.upper() for port in extracted.ports) != BiasCore.ports:
            raise WiringError(f"{extracted.path} has ports {' '.join(extracted.ports)}, "
                              f"not {' '.join(BiasCore.ports)}")
        self.extracted = extracted
        self.drawn = drawn_lines(tree)
        self.include = kit_include(kit)

    def _run(self, decks, names):
        return super()._run([swap_core(deck, self.extracted, self.drawn, self.include) for deck in decks], names)


# points and decision

def recorded_worst(record: dict) -> Point:
    """The point where the bypass stage's record puts its final worst 1 MHz figure."""
    try:
        label = record["sens_1mhz_pct_per_v"]["at"]
    except (KeyError, TypeError) as error:
        raise WiringError(f"the bypass record lacks {error}") from None
    known = {point.label: point for point in SUPPLY_POINTS}
    if label not in known:
        raise WiringError(f"the bypass record names {label!r}, which is no sign-off point")
    return known[label]


def judged_points(record: dict, schematic: dict[Point, tuple[float, float]], count: int = KEPT) -> dict[Point, str]:
    """The stage's worst points: the one its record names, then the schematic's worst from a fresh screen.

    The record keeps only the final worst point; its steps and its figure
    before bypass name points that were worst earlier in the search.
    """
    points = {recorded_worst(record): "record"}
    for point in sorted(schematic, key=lambda point: schematic[point][0], reverse=True):
        if len(points) == count:
            break
        points.setdefault(point, "screen")
    return points


@dataclass(frozen=True)
class Decision:
    rerun: bool
    worst: Point
    figure: float
    missed: int


def decide(figures: dict[Point, tuple[float, float]], target: float = SUPPLY_TARGET) -> Decision:
    """Whether the bypass stage must run again: any point over the target, as the stage itself judges it."""
    if not figures:
        raise WiringError("no supply figures to judge")
    worst = max(figures, key=lambda point: figures[point][0])
    missed = sum(not holds({point: value}, target) for point, value in figures.items())
    return Decision(not holds(figures, target), worst, figures[worst][0], missed)


# record

def git_output(*words: str) -> str | None:
    """What a git command prints, or None when git cannot run or fails."""
    try:
        result = subprocess.run(["git", *words], capture_output=True, text=True, check=False)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def provenance(command: str) -> dict:
    commit = git_output("rev-parse", "--short", "HEAD")
    status = git_output("status", "--porcelain")
    return {
        "command": command,
        "commit": commit or "not available",
        "dirty": None if status is None else bool(status),
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }


def extract(config: Path, folder: Path) -> tuple[Path, dict]:
    """Sign-off's extraction of the core, copied at once, because other work extracts into the same folder."""
    words = ["signoff", "extract", str(config), CELL]
    before = EXTRACTED.stat().st_mtime if EXTRACTED.is_file() else None
    try:
        result = subprocess.run(words, capture_output=True, text=True, check=False)
    except OSError as error:
        raise WiringError(f"{' '.join(words)}: {error}") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise WiringError(f"{' '.join(words)} exited with {result.returncode}:\n{tail}")
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime == before:
        raise WiringError(f"{' '.join(words)} wrote no fresh {EXTRACTED}")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{CELL}.extracted.spice"
    shutil.copyfile(EXTRACTED, copy)
    return copy, {"command": " ".join(words), "exit": result.returncode, "copied_to": str(copy)}


def matched_schematic(config: Path) -> Path | None:
    """The schematic that sign-off matches the core against, as the configuration and its includes name it."""
    tables = [tomllib.loads(Path(config).read_text())]
    includes = tables[0].get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        if Path(include).is_file():
            tables.append(tomllib.loads(Path(include).read_text()))
    pattern = None
    for table in tables:
        pattern = table.get("library", {}).get("schematic", pattern)
    for table in tables:
        for cell in table.get("cell", []):
            if cell.get("name") == CELL and "schematic" in cell:
                pattern = cell["schematic"]
    return Path(pattern.replace("{cell}", CELL)) if pattern else None


def _points(figures: dict[Point, tuple[float, float]], points: list[Point]) -> list[dict]:
    return [{"point": point.label, "sens_1mhz_pct_per_v": figures[point][0],
             "sens_10mhz_pct_per_v": figures[point][1]} for point in points]


def _worst(figures: dict[Point, tuple[float, float]], count: int = KEPT) -> list[Point]:
    return sorted(figures, key=lambda point: figures[point][0], reverse=True)[:count]


def study(kit: Kit, tree: BiasTree, extracted: Extracted, folder: Path, jobs: int, rerun: bool = True,
          log=print) -> dict:
    """Wiring, junctions and the 1 MHz figure with the schematic core and the extracted one."""
    report = {"wiring_ff": wiring(extracted)}

    cells = netlist.bias_tree_netlist(tree)
    junction_folder = folder / "junctions"
    shutil.rmtree(junction_folder, ignore_errors=True)
    report["junctions_ff"] = line_junctions(kit, cells, junction_folder)
    report["junction_corner"] = dict(zip(("process", "temp", "vdd"), JUNCTION_CORNER))
    log("wiring: junctions read at tt, 27 C, 1.2 V")

    record = tree.core.predicted.get("bypass", {})
    schematic_benches = SpiceBenches(kit, jobs)
    extracted_benches = ExtractedBenches(kit, jobs, extracted, tree)
    schematic = schematic_benches.supply(tree, list(SUPPLY_POINTS))
    log(f"wiring: schematic core at {len(schematic)} points, worst {max(value[0] for value in schematic.values()):.2f} %/V")
    judged = judged_points(record, schematic)
    points = list(judged)
    after = extracted_benches.supply(bare(tree), list(SUPPLY_POINTS))
    unwired_benches = ExtractedBenches(kit, jobs, extracted.unwired(), tree)
    unwired = unwired_benches.supply(bare(tree), points)
    decision = decide(after)
    log(f"wiring: extracted core worst {decision.figure:.2f} %/V at {decision.worst.label}")

    report["supply"] = {
        "target_pct_per_v": SUPPLY_TARGET,
        "points": [{"point": point.label, "from": source} for point, source in judged.items()],
        "recorded_worst": {"point": record["sens_1mhz_pct_per_v"]["at"],
                           "recorded_pct_per_v": record["sens_1mhz_pct_per_v"]["value"],
                           "schematic_pct_per_v": schematic[points[0]][0]},
        "schematic_worst_points": [point.label for point in _worst(schematic)],
        "schematic": _points(schematic, points),
        "extracted": _points(after, points),
        "extracted_unwired": _points(unwired, points),
        "extracted_worst": _points(after, _worst(after)),
        "points_screened": len(after),
        "points_missed": decision.missed,
    }
    runs = 1 + schematic_benches.runs + extracted_benches.runs + unwired_benches.runs

    stage = {"rerun": decision.rerun}
    if not decision.rerun:
        stage["reason"] = (f"the extracted core holds {SUPPLY_TARGET:g} %/V at all {len(after)} points, "
                           f"worst {decision.figure:.2f} %/V at {decision.worst.label}")
    elif not rerun:
        stage["rerun"] = False
        stage["reason"] = (f"the extracted core misses {SUPPLY_TARGET:g} %/V at {decision.missed} of {len(after)} "
                           f"points (worst {decision.figure:.2f} %/V at {decision.worst.label}), and the rerun was "
                           "left out on the command line")
    else:
        stage["reason"] = (f"the extracted core misses {SUPPLY_TARGET:g} %/V at {decision.missed} of {len(after)} "
                           f"points, worst {decision.figure:.2f} %/V at {decision.worst.label}")
        rerun_benches = ExtractedBenches(kit, jobs, extracted, tree)
        try:
            result = size_bypass(rerun_benches, bare(tree), log=log)
        except SizingError as error:
            stage["error"] = str(error)
        else:
            stage["added"] = {line: {"capacitance_pf": values["capacitance_pf"], "units": values["units"],
                                     "rail": values["rail"]} for line, values in result.record["lines"].items()}
            stage["added_pf"] = sum(values["capacitance_pf"] for values in result.record["lines"].values())
            stage["record"] = result.record
        runs += rerun_benches.runs
    report["bypass_stage"] = stage
    report["spice_runs"] = runs
    return report


# report

def _table(headers: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def markdown(report: dict) -> str:
    made = report["made"]
    dirty = {True: " with uncommitted changes", False: "", None: " (its state not read)"}[made["dirty"]]
    source = report["extraction"]
    lines = [
        f"# {CELL} wiring after extraction",
        "",
        f"Made by `{made['command']}` at commit {made['commit']}{dirty} on {made['date']}, "
        f"{report['spice_runs']} ngspice runs. The sized tree is `{report['sized']}`.",
        "",
    ]
    if "command" in source:
        lines.append(f"The core was extracted by `{source['command']}` (exit {source['exit']}) and read from "
                     f"`{source['copied_to']}`.")
        verdict = "is" if source["schematic_is_sized_core"] else "is not"
        lines.append(f"The schematic that the layout is matched against, `{source['schematic']}`, {verdict} the "
                     "sized tree's core as the netlist writer gives it.")
    else:
        lines.append(f"The extraction was not run here. The netlist read is `{source['read']}`.")
    lines += [
        "Wiring is Magic's extraction of the core alone, so the array's share of IREF and NCAS is not in it. "
        "Junctions are the drain and source junctions (capbd, capbs) of the schematic tree at tt, 27 C, 1.2 V, "
        "from one operating point.",
        "",
        "## Lines",
        "",
    ]
    rows = []
    for line in LINES:
        wire, junction = report["wiring_ff"][line], report["junctions_ff"][line]
        largest = ", ".join(f"{net} {value:.2f}" for net, value in wire["largest_others_ff"].items()) or "none"
        rows.append([line, f"{junction['volts']:.3f}", f"{wire['vdd_ff']:.2f}", f"{wire['vss_ff']:.2f}",
                     f"{wire['other_ff']:.2f}", largest, f"{junction['vdd_bulk_ff']:.2f}",
                     f"{junction['vss_bulk_ff']:.2f}"])
    lines += _table(["line", "line voltage V", "wiring to VDD fF", "wiring to VSS fF", "wiring to others fF",
                     "largest others fF", "junctions, VDD bulk fF", "junctions, VSS bulk fF"], rows)

    supply = report["supply"]
    lines += ["", "## 1 MHz supply sensitivity", "",
              "The first point is the worst that the bypass stage's record names (predicted.bypass), and the "
              "others are the next worst of the schematic's own screen of all sign-off points. The extracted core takes the place of the schematic's in the same decks, and the "
              "middle column drops its wiring capacitors and keeps its devices as drawn.", ""]
    rows = []
    for chosen, schematic, unwired, extracted in zip(supply["points"], supply["schematic"],
                                                     supply["extracted_unwired"], supply["extracted"]):
        rows.append([schematic["point"], chosen["from"], f"{schematic['sens_1mhz_pct_per_v']:.2f}",
                     f"{unwired['sens_1mhz_pct_per_v']:.2f}", f"{extracted['sens_1mhz_pct_per_v']:.2f}"])
    lines += _table(["point", "from", "schematic %/V", "extracted, no wiring %/V", "extracted %/V"], rows)
    worst, check = supply["extracted_worst"][0], supply["recorded_worst"]
    lines += ["", f"The record gives {check['recorded_pct_per_v']:.2f} %/V at {check['point']}, where the schematic "
              f"reads {check['schematic_pct_per_v']:.2f} %/V here. The extracted core misses "
              f"{supply['target_pct_per_v']:g} %/V at {supply['points_missed']} of {supply['points_screened']} points, "
              f"worst {worst['sens_1mhz_pct_per_v']:.2f} %/V at {worst['point']}."]

    stage = report["bypass_stage"]
    lines += ["", "## Bypass stage", ""]
    if not stage["rerun"]:
        lines.append(f"The stage was not rerun, because {stage['reason']}.")
    elif "error" in stage:
        lines.append(f"The stage was rerun with the extracted core in place, because {stage['reason']}, "
                     f"and failed: {stage['error']}")
    else:
        lines.append(f"The stage was rerun with the extracted core in place, because {stage['reason']}. "
                     f"It added {stage['added_pf']:.2f} pF on top of the drawn bypass, and the worst point then "
                     f"reads {stage['record']['sens_1mhz_pct_per_v']['value']:.2f} %/V at "
                     f"{stage['record']['sens_1mhz_pct_per_v']['at']}.")
        lines.append("")
        lines += _table(["line", "rail", "units", "pF"],
                        [[line, values["rail"], str(values["units"]), f"{values['capacitance_pf']:.2f}"]
                         for line, values in stage["added"].items()])
    if "table" in report:
        from .wiring_table import markdown_lines

        lines += markdown_lines(report["table"])
    lines += ["", "## Not run", ""]
    lines += [f"- {item}" for item in report["not_run"]]
    return "\n".join(lines) + "\n"


def command(config: Path | None, extracted_path: Path | None, sized: Path, out: Path, markdown_path: Path,
            jobs: int, rerun: bool, words: list[str], table_path: Path | None = None) -> int:
    """`aqueduct wiring`; 1 when an input, a run or the rerun of the bypass stage fails."""
    line = " ".join(["aqueduct", *map(shlex.quote, words)])
    try:
        if not 1 <= jobs <= MOST_JOBS:
            raise WiringError(f"{jobs} workers; use 1 to {MOST_JOBS}")
        if (config is None) == (extracted_path is None):
            raise WiringError("give either a sign-off configuration to extract with or an extracted netlist")
        out.mkdir(parents=True, exist_ok=True)
        if config is not None:
            path, source = extract(config, out)
        else:
            path, source = extracted_path, {"read": str(extracted_path)}
        extracted = read_extracted(path)
        tree = BiasTree.load(sized)
        found = None
        if table_path is not None:
            # imported here, because the table's module imports this one
            from . import wiring_table

            found = wiring_table.couplings(extracted, tree.core)
        report = {"made": provenance(line), "sized": str(sized), "extraction": source}
        if config is not None:
            schematic = matched_schematic(config)
            same = bool(schematic and schematic.is_file()
                        and schematic.read_text() == netlist.bias_core(tree.core))
            source["schematic"] = str(schematic)
            source["schematic_is_sized_core"] = same
            if not same:
                print(f"wiring: the layout is matched against {schematic}, which is not the core of {sized}",
                      file=sys.stderr)
        kit = Kit.load()
        report |= study(kit, tree, extracted, out, jobs, rerun)
        if found is not None:
            worst, runs = wiring_table.worst_point(kit, tree, report["supply"]["extracted_worst"][0], found, jobs)
            report["spice_runs"] += runs
            content = wiring_table.table(report["made"], extracted, sized, found, worst)
            report["table"] = wiring_table.report_entry(table_path, found, worst)
    except (WiringError, CircuitError, KitError, spice.SpiceError, ValueError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    report["not_run"] = [
        "sign-off's own pex check and its benches on the extracted netlist",
        "the wiring of the mirror array and of the lines between the core and the array",
        "junctions at any corner but tt, 27 C, 1.2 V",
    ]
    if config is None:
        report["not_run"].insert(0, "the extraction, whose netlist was given on the command line")
    if not report["bypass_stage"]["rerun"]:
        report["not_run"].append("the bypass stage")

    (out / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    if found is not None:
        wiring_table.write_table(table_path, content)
        print(f"wrote {table_path}")
    markdown_path.parent.mkdir(parents=True, exist_ok=True)
    markdown_path.write_text(markdown(report))
    for name, values in report["wiring_ff"].items():
        print(f"{name}: wiring {values['vdd_ff']:.2f} fF to VDD, {values['vss_ff']:.2f} fF to VSS, "
              f"{values['other_ff']:.2f} fF to others")
    print(f"wrote {out / 'report.json'} and {markdown_path}")
    return 1 if "error" in report["bypass_stage"] else 0
