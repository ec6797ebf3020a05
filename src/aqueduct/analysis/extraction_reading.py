import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..pdk import spice_statements
from .wiring import FEMTO, WiringError, farads

CONFIG = Path("signoff", "bias_tree.toml")
SCHEMATIC_REPORT = Path("build", "signoff", "extraction_schematic", "report.json")
EXTRACTED_REPORT = Path("build", "signoff", "bias_tree", "report.json")
NETLIST = Path("build", "extracted", "bias_tree.spice")
SIZED = Path("build", "bias_tree.json")
COMMAND = "aqueduct extraction-report"

CELL = "bias_tree"
OUTPUTS = tuple(f"OUT{k}" for k in range(1, 9))
BUDGET_FF = 8.0
LARGEST = 3
# the printed figure carries seven digits, the stored one all of them
AGREE = 1e-5
SUPPLY_ROWS = {"supply_sensitivity_1mhz": "sens_1mhz_pct_per_v", "supply_sensitivity_10mhz": "sens_10mhz_pct_per_v"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"^(?P<value>{NUMBER}) (?P<unit>\S+) \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)"
                  r"(?:; (?P<spread>.*))?$")
NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>met|missed)(?P<schematic> on the schematic)?: "
                  r"(?P<body>.*)$")
BODY = re.compile(r"^\.subckt\s+bias_tree\s.*?^\.ends\b[^\n]*", re.M | re.S | re.I)


class ReportError(RuntimeError):
    pass


# specification rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    own: bool = False

    @property
    def limit(self) -> str:
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        return ", ".join(words)

    @property
    def drawn_only(self) -> bool:
        """A figure of the layout itself, which the schematic has none of."""
        return self.figure.endswith(("area_um2", "width_um", "height_um"))


def spec_rows(config: Path = CONFIG) -> list[Row]:
    """Every [[spec]] row of the configuration and the files it includes, in their order."""
    if not config.is_file():
        raise ReportError(f"no configuration {config}")
    table = tomllib.loads(config.read_text())
    includes = table.get("include", [])
    tables = []
    for include in [includes] if isinstance(includes, str) else includes:
        if not Path(include).is_file():
            raise ReportError(f"{config} includes {include}, which is missing")
        tables.append(tomllib.loads(Path(include).read_text()))
    tables.append(table)
    # rows of the configuration itself, not of the specification it includes, are the project's own
    rows = [Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                bool(spec.get("stretch", False)), each is table and bool(includes))
            for each in tables for spec in each.get("spec", [])]
    if not rows:
        raise ReportError(f"{config} and its includes hold no [[spec]] row")
    return rows


# sign-off reports

@dataclass(frozen=True)
class Where:
    corner: str
    temp: str | None = None
    vdd: str | None = None
    other: str = ""

    @property
    def text(self) -> str:
        words = [self.corner]
        if self.temp is not None:
            words.append(f"{self.temp} C")
        if self.vdd is not None:
            words.append(f"{self.vdd} V")
        if self.other:
            words.append(self.other)
        return ", ".join(words)

    @property
    def folder(self) -> str:
        """The name sign-off gives a point's run folder."""
        if self.temp is None or self.vdd is None or self.other:
            raise ReportError(f"{self.text} is not a point of corner, temperature and supply")
        return f"{self.corner}_temp_{self.temp}_vdd_{self.vdd}"


def parse_where(text: str) -> Where:
    text = text.strip()
    if text.startswith("the "):
        return Where(text)
    words = text.replace(",", " ").split()
    if not words:
        raise ReportError("a figure with no point")
    corner, temp, vdd, other = words[0], None, None, []
    for word in words[1:]:
        if word.startswith("temp="):
            temp = word[5:]
        elif word.startswith("vdd="):
            vdd = word[4:]
        else:
            other.append(word)
    for value in (temp, vdd):
        if value is not None and not re.fullmatch(NUMBER, value):
            raise ReportError(f"cannot read the point {text!r}")
    return Where(corner, temp, vdd, " ".join(other))


@dataclass(frozen=True)
class Result:
    value: float
    where: Where
    verdict: str
    text: str


def parse_result(text: str, row: Row, stored: dict, key: str, verdict: str) -> Result:
    match = ITEM.match(text)
    if not match:
        raise ReportError(f"row {row.name}: cannot read {text!r}")
    printed = float(match["value"])
    entry = stored.get(key)
    if not isinstance(entry, dict) or not isinstance(entry.get("value"), (int, float)):
        raise ReportError(f"row {row.name}: the report stores no figure {key}")
    value = float(entry["value"])
    if not (math.isfinite(printed) and math.isfinite(value)):
        raise ReportError(f"row {row.name}: figure {value} or printed {printed} is not a number")
    if abs(value - printed) > AGREE * max(abs(value), abs(printed), 1e-30):
        raise ReportError(f"row {row.name}: the stored figure {value} is not the printed {printed}")
    if match["unit"] != row.unit:
        raise ReportError(f"row {row.name}: printed in {match['unit']}, not {row.unit}")
    return Result(value, parse_where(match["where"]), verdict, text)


def load_report(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"no sign-off report {path}")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        spec["items"], spec["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is no sign-off report with a spec check: {error}") from None
    return report


def column(report: dict, rows: list[Row], schematic: bool, path: Path) -> dict[str, Result | None]:
    """Each row's worst figure in one run; None for a drawn figure on the schematic."""
    spec = report["checks"]["spec"]
    items = {item.get("name"): item for item in spec["items"]}
    notes = {}
    for note in spec.get("notes", []):
        match = NOTE.match(note)
        if match and bool(match["schematic"]) == schematic:
            notes[match["name"]] = match
    suffix = ".schematic" if schematic else ""

    found = {}
    for row in rows:
        key = f"spec.{row.name}{suffix}"
        if row.stretch:
            if row.name not in notes:
                raise ReportError(f"{path}: no note for the stretch row {row.name}")
            note = notes[row.name]
            found[row.name] = parse_result(note["body"], row, spec["figures"], key, note["verdict"])
            continue
        name = f"{row.name}/schematic" if schematic else row.name
        if name not in items:
            if schematic and row.drawn_only and row.name in items:
                found[row.name] = None
                continue
            raise ReportError(f"{path}: no item {name}")
        item = items[name]
        verdict = {"pass": "met", "fail": "missed"}.get(item.get("status"))
        if verdict is None:
            raise ReportError(f"{path}: item {name} has status {item.get('status')!r}")
        found[row.name] = parse_result(item.get("text", ""), row, spec["figures"], key, verdict)
    return found


def point_figures(values: Path, row: str) -> dict[str, float]:
    """A row's figure at each point, from the run's values.csv."""
    if not values.is_file():
        raise ReportError(f"no {values}")
    figures: dict[str, float] = {}
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") != row:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{values}: cannot read {entry}") from None
            if entry["where"] in figures and figures[entry["where"]] != value:
                raise ReportError(f"{values}: {row} at {entry['where']} reads both "
                                  f"{figures[entry['where']]} and {value}")
            figures[entry["where"]] = value
    if not figures:
        raise ReportError(f"{values} holds no figure of {row}")
    return figures


# extracted capacitance

@dataclass(frozen=True)
class Coupling:
    name: str
    first: str
    second: str
    farads: float

    def touches(self, net: str) -> bool:
        return net.lower() in (self.first.lower(), self.second.lower())

    def far(self, net: str) -> str:
        return self.second if self.first.lower() == net.lower() else self.first


def read_couplings(path: Path) -> tuple[list[Coupling], set[str]]:
    """Every capacitor of the flat extracted block, and every net that any line names."""
    if not path.is_file():
        raise ReportError(f"no extracted netlist {path}")
    blocks = BODY.findall(path.read_text(errors="replace"))
    if len(blocks) != 1:
        raise ReportError(f"{path} holds {len(blocks)} subcircuits {CELL}, not one")
    statements = spice_statements(blocks[0])
    nets = set(statements[0].split()[2:])
    couplings = []
    for statement in statements[1:-1]:
        words = statement.split()
        if statement[0] in "Cc":
            if len(words) != 4:
                raise ReportError(f"{path}: capacitor line does not read as name, two nets and a value: {statement}")
            try:
                value = farads(words[3], statement)
            except WiringError as error:
                raise ReportError(f"{path}: {error}") from None
            couplings.append(Coupling(words[0], words[1], words[2], value))
            nets.update(words[1:3])
        else:
            nets.update(word for word in words[1:] if "=" not in word)
    if not couplings:
        raise ReportError(f"{path} holds no wiring capacitors")
    return couplings, nets


def load_tree(sized: Path):
    from ..blocks import BiasTree

    if not sized.is_file():
        raise ReportError(f"no sized tree {sized}")
    return BiasTree.load(sized)


def core_rails(tree) -> dict[str, str]:
    from ..layout.bias_core import references

    return {net.lower(): rail for net, rail in references(tree.core).items()}


class Reference:
    """The rail each net of the flat block follows.

    Outputs follow VDD, through their pfet loads. Core nets take the rail that
    the core's drawing gives them. The array's inner nodes and the core's
    resistor pieces come out of Magic unnamed (net_X_Y), and follow VSS, which
    holds only while every VDD-following core net keeps its name.
    """

    def __init__(self, core: dict[str, str], nets: set[str]):
        self.core = core
        present = {net.lower() for net in nets}
        missing = sorted(net for net, rail in core.items()
                         if rail == "VDD" and net not in ("vdd",) and f"xcore_{net}" not in present)
        if missing:
            raise ReportError(f"VDD-following core nets without their name in the extraction: {', '.join(missing)}")

    def rail(self, net: str) -> str:
        key = net.lower()
        if key == "vdd" or re.fullmatch(r"out\d+", key):
            return "VDD"
        if key in ("vss", "vsubs", "0", "iref", "ncas"):
            return "VSS"
        if key.startswith("xcore_"):
            inner = key[len("xcore_"):]
            if inner not in self.core:
                raise ReportError(f"core net {net} is not in the core's netlist")
            return self.core[inner]
        if key.startswith("xarray_") or re.fullmatch(r"net_[\d_]+", key):
            return "VSS"
        raise ReportError(f"no rail known for net {net}")


@dataclass
class Load:
    output: str
    vss_ff: float = 0.0
    vdd_ff: float = 0.0
    vss_nets: dict[str, float] = field(default_factory=dict)
    vdd_nets: dict[str, float] = field(default_factory=dict)

    @property
    def within(self) -> bool:
        return self.vss_ff <= BUDGET_FF

    @property
    def largest(self) -> list[tuple[str, float]]:
        ranked = sorted(self.vss_nets.items(), key=lambda pair: (-pair[1], pair[0]))
        return ranked[:LARGEST]


def output_loads(couplings: list[Coupling], reference: Reference, outputs=OUTPUTS) -> dict[str, Load]:
    """Each output's wiring capacitance to VSS- and to VDD-referenced nets, in fF."""
    loads = {}
    for output in outputs:
        load = Load(output)
        for coupling in couplings:
            if not coupling.touches(output):
                continue
            far = coupling.far(output)
            value = coupling.farads / FEMTO
            if reference.rail(far) == "VDD":
                load.vdd_ff += value
                load.vdd_nets[far] = load.vdd_nets.get(far, 0.0) + value
            else:
                load.vss_ff += value
                load.vss_nets[far] = load.vss_nets.get(far, 0.0) + value
        if load.vss_ff == 0 and load.vdd_ff == 0:
            raise ReportError(f"no wiring capacitance on {output}")
        loads[output] = load
    return loads
