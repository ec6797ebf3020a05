import argparse
import bisect
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .pdk import MODEL_PREFIX, Kit, KitError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
NOMINAL = ("tt", 27.0)
CONDITIONS = (NOMINAL,) + tuple((process, temp_c) for process in PROCESSES[1:] for temp_c in (-40.0, 85.0))

DENSITY_DECADES = (-10, -5)
POINTS_PER_DECADE = 6
LENGTHS = {
    "nfet_01v8_lvt": (0.5, 1.0, 2.0, 4.0, 8.0, 16.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0),
    "nfet_03v3_nvt": (0.5, 0.9),
}
WIDTHS = {"nfet_01v8_lvt": 10.0, "pfet_01v8_lvt": 10.0, "nfet_03v3_nvt": 1.0}
DEVICES = tuple(LENGTHS)
SUPPLY_V = 1.8

LEAK_DEVICE = "nfet_03v3_nvt"
LEAK_SIZES = ((0.42, 0.9), (0.42, 0.5), (1.0, 0.9))
LEAK_VDS = (0.3, 0.6, 1.08, 1.32)

# the default gmin of 1e-12 S across every junction bleeds 1.4 pA from a PMOS
# drain at 1.4 V, and the default reltol of 1e-3 leaves the reported device
# current 0.12 % off its source at 1 nA, so both are tightened
GMIN = 1e-15
RELTOL = 1e-5
ABSTOL = 1e-15
CURRENT_TOLERANCE = 1e-3
MATCH_TOLERANCE = 1e-9
DIGITS = 6
DEFAULT_JOBS = 4
MAX_ROUNDS = 3
DIODE_FIGURES = ("vgs", "id", "gm", "gds", "vdsat", "vth")

HEADER = ("process", "temp_c", "w_um", "l_um", "id_a", "vgs_v", "gm_id", "vdsat_v", "gds_id", "vth_v")
LEAK_HEADER = ("process", "temp_c", "w_um", "l_um", "vds_v", "id_a")
LEAK_NAME = f"{LEAK_DEVICE}_leak"


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    vgs: float
    gm_id: float
    vdsat: float
    gds_id: float
    vth: float


def densities() -> tuple[float, ...]:
    low, high = DENSITY_DECADES
    steps = (high - low) * POINTS_PER_DECADE
    return tuple(10.0 ** (low + step / POINTS_PER_DECADE) for step in range(steps + 1))


def currents(width: float) -> tuple[float, ...]:
    # sources carry the printed value, so the table holds exactly what was forced
    return tuple(float(number(density * width)) for density in densities())


def number(value: float) -> str:
    text = format(value, f".{DIGITS}g")
    return "0" if text == "-0" else text


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= MATCH_TOLERANCE * max(abs(a), abs(b))


def _same_temp(a: float, b: float) -> bool:
    return abs(a - b) <= MATCH_TOLERANCE


# reading

def _read_rows(path: Path, header: tuple[str, ...]) -> list[tuple[str, tuple[float, ...]]]:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}")
    lines = path.read_text(errors="replace").splitlines()
    index = 0
    while index < len(lines) and lines[index].startswith("#"):
        index += 1
    if index == len(lines):
        raise TableError(f"{path}: no header line")
    found = tuple(field.strip() for field in lines[index].split(","))
    if found != header:
        raise TableError(f"{path}: header {','.join(found)} is not {','.join(header)}")

    rows = []
    for line_number, line in enumerate(lines[index + 1:], start=index + 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise TableError(f"{path} line {line_number}: {len(fields)} fields, expected {len(header)}")
        process = fields[0]
        if process not in PROCESSES:
            raise TableError(f"{path} line {line_number}: process {process!r} is not one of {' '.join(PROCESSES)}")
        values = []
        for name, text in zip(header[1:], fields[1:]):
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path} line {line_number}: {name} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {line_number}: {name} {text!r} is not finite")
            values.append(value)
        rows.append((process, tuple(values)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def _condition(process: str, temp_c: float) -> tuple[str, float]:
    for known in CONDITIONS:
        if known[0] == process and _same_temp(known[1], temp_c):
            return known
    raise TableError(f"{process} {temp_c:g} C is not one of the tabled conditions")


def _tabled(value: float, tabled, what: str) -> float:
    for candidate in tabled:
        if _same(candidate, value):
            return candidate
    shown = ", ".join(f"{candidate:g}" for candidate in tabled)
    raise TableError(f"{what} {value:g} is not tabled (tabled: {shown})")


def _interpolate(x: float, xs: list[float], ys: list[float]) -> float:
    index = bisect.bisect_left(xs, x)
    if index == 0:
        return ys[0]
    if index == len(xs):
        return ys[-1]
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


class Table:
    def __init__(self, device: str, width: float, groups: dict):
        self.device = device
        self.width = width
        self._groups = groups
        self.lengths = sorted({length for _, _, length in groups})
        grid = [math.log(current / width) for current in currents(width)]
        self._log_densities = {length: grid[:len(groups[(*NOMINAL, length)])] for length in self.lengths}

    def top_density(self, l_um: float) -> float:
        return math.exp(self._log_densities[_tabled(l_um, self.lengths, f"{self.device} L")][-1])

    @classmethod
    def load(cls, path: Path | str) -> "Table":
        path = Path(path)
        device = path.stem
        if device not in DEVICES:
            raise TableError(f"{path}: file name does not name a device ({', '.join(DEVICES)})")
        rows = _read_rows(path, HEADER)

        widths = sorted({values[1] for _, values in rows})
        if len(widths) != 1:
            raise TableError(f"{path}: expected one width, found {widths}")
        width = widths[0]
        if width <= 0:
            raise TableError(f"{path}: width {width:g} is not positive")

        groups: dict[tuple[str, float, float], list[tuple[float, ...]]] = {}
        for process, (temp_c, _, length, *values) in rows:
            condition = _condition(process, temp_c)
            groups.setdefault((*condition, length), []).append(tuple(values))

        # a long device stops short of the top of the grid where it would need
        # more vgs than the supply, but every condition of a length has the same points
        grid = currents(width)
        lengths = sorted({key[2] for key in groups})
        for length in lengths:
            count = len(groups.get((*NOMINAL, length), []))
            for process, temp_c in CONDITIONS:
                group = groups.get((process, temp_c, length))
                if group is None:
                    raise TableError(f"{path}: L {length:g} lacks {process} {temp_c:g} C")
                column = [values[0] for values in group]
                if any(later <= earlier for earlier, later in zip(column, column[1:])):
                    raise TableError(f"{path}: current of L {length:g} at {process} {temp_c:g} C is not rising")
                if len(column) != count or count < 2 or not all(map(_same, column, grid)):
                    raise TableError(
                        f"{path}: L {length:g} at {process} {temp_c:g} C has {len(column)} currents, "
                        f"not the first {count} of the density grid as at {NOMINAL[0]} {NOMINAL[1]:g} C"
                    )
        table = {key: [Point(*values[1:]) for values in group] for key, group in groups.items()}
        return cls(device, width, table)

    def _group(self, process: str, temp_c: float, l_um: float) -> tuple[list[Point], list[float]]:
        condition = _condition(process, temp_c)
        length = _tabled(l_um, self.lengths, f"{self.device} L")
        return self._groups[(*condition, length)], self._log_densities[length]

    def lookup(self, process: str, temp_c: float, l_um: float, density_a_per_um: float) -> Point:
        group, xs = self._group(process, temp_c, l_um)
        if not (density_a_per_um > 0 and math.isfinite(density_a_per_um)):
            raise TableError(f"current density {density_a_per_um!r} A/um is not a positive number")
        x = math.log(density_a_per_um)
        low, high = math.exp(xs[0]), math.exp(xs[-1])
        if not low * (1 - MATCH_TOLERANCE) <= density_a_per_um <= high * (1 + MATCH_TOLERANCE):
            raise TableError(f"current density {density_a_per_um:g} A/um is outside the table ({low:g} to {high:g})")
        for index, grid_x in enumerate(xs):
            if abs(grid_x - x) <= MATCH_TOLERANCE:
                return group[index]
        fields = Point.__dataclass_fields__
        return Point(**{name: _interpolate(x, xs, [getattr(point, name) for point in group]) for name in fields})

    def density_for_vgs(self, process: str, temp_c: float, l_um: float, vgs: float) -> float:
        group, xs = self._group(process, temp_c, l_um)
        column = [point.vgs for point in group]
        if any(later <= earlier for earlier, later in zip(column, column[1:])):
            raise TableError(f"{self.device} L {l_um:g} at {process} {temp_c:g} C: vgs does not rise with current")
        if not (math.isfinite(vgs) and column[0] <= vgs <= column[-1]):
            raise TableError(f"vgs {vgs!r} V is outside the table ({column[0]:g} to {column[-1]:g} V)")
        return math.exp(_interpolate(vgs, column, xs))


class LeakTable:
    def __init__(self, currents_by_key: dict):
        self._currents = currents_by_key
        self.sizes = sorted({(w, l) for _, _, w, l, _ in currents_by_key})
        self.vds = sorted({vds for *_, vds in currents_by_key})

    @classmethod
    def load(cls, path: Path | str) -> "LeakTable":
        path = Path(path)
        rows = _read_rows(path, LEAK_HEADER)
        found = {}
        for process, (temp_c, w, l, vds, current) in rows:
            condition = _condition(process, temp_c)
            if current <= 0:
                raise TableError(f"{path}: current {current:g} A at {process} {temp_c:g} C is not positive")
            key = (*condition, w, l, vds)
            if key in found:
                raise TableError(f"{path}: W {w:g} L {l:g} VDS {vds:g} at {process} {temp_c:g} C appears twice")
            found[key] = current
        table = cls(found)
        for w, l in table.sizes:
            for process, temp_c in CONDITIONS:
                for vds in table.vds:
                    if (process, temp_c, w, l, vds) not in found:
                        raise TableError(f"{path}: W {w:g} L {l:g} lacks VDS {vds:g} at {process} {temp_c:g} C")
        return table

    def current(self, process: str, temp_c: float, w_um: float, l_um: float, vds: float) -> float:
        condition = _condition(process, temp_c)
        for w, l in self.sizes:
            if _same(w, w_um) and _same(l, l_um):
                return self._currents[(*condition, w, l, _tabled(vds, self.vds, "leaker VDS"))]
        raise TableError(f"leaker W {w_um:g} L {l_um:g} is not tabled")


def load_all(folder: Path | str) -> dict[str, Table]:
    return {device: Table.load(Path(folder) / f"{device}.csv") for device in DEVICES}


def load_leak(folder: Path | str) -> LeakTable:
    return LeakTable.load(Path(folder) / f"{LEAK_NAME}.csv")


# generation

def check_current(measured: float, forced: float, what: str) -> None:
    if not abs(measured - forced) <= CURRENT_TOLERANCE * abs(forced):
        raise TableError(f"{what}: device carries {measured:.6g} A, its source {forced:.6g} A")


def check_sizes(kit: Kit, device: str, width: float, lengths) -> None:
    for length in lengths:
        try:
            kit.check_size(device, width, length)
        except KitError as error:
            raise TableError(str(error)) from None


def ngspice_version(text: str) -> str:
    match = re.search(r"\bngspice-(\S+)", text)
    if not match:
        raise TableError("cannot read the ngspice version from `ngspice --version`")
    return match.group(1)


def _deck_head(kit: Kit, title: str, process: str, temp_c: float) -> list[str]:
    return [
        f"* {title}, {process} {temp_c:g} C",
        spice.library_line(kit, process),
        f".temp {temp_c:g}",
        f".option gmin={GMIN:g} reltol={RELTOL:g} abstol={ABSTOL:g}",
    ]


def diode_deck(
    kit: Kit, device: str, condition: tuple[str, float], counts: dict[float, int] | None = None
) -> tuple[str, list[tuple[float, float]]]:
    """Deck of one diode per length and current, the first counts[length] currents of the grid."""
    process, temp_c = condition
    width, lengths = WIDTHS[device], LENGTHS[device]
    check_sizes(kit, device, width, lengths)
    model = MODEL_PREFIX + device
    pmos = device.startswith("p")
    grid = currents(width)
    counts = counts or {}

    lines = _deck_head(kit, f"{device} diode sweep", process, temp_c)
    if pmos:
        lines.append(f"vdd vdd 0 {SUPPLY_V:g}")
    devices = []
    for length in lengths:
        for current in grid[:counts.get(length, len(grid))]:
            index = len(devices)
            if pmos:
                lines.append(f"x{index} d{index} d{index} vdd vdd {model} w={width:g} l={length:g}")
                lines.append(f"i{index} d{index} 0 {number(current)}")
            else:
                lines.append(f"x{index} d{index} d{index} 0 0 {model} w={width:g} l={length:g}")
                lines.append(f"i{index} 0 d{index} {number(current)}")
            devices.append((length, current))

    lines += [".control", "op"]
    for index in range(len(devices)):
        vector = f"@m.x{index}.m{model}"
        lines.append(f"let vgs{index} = " + (f"v(vdd) - v(d{index})" if pmos else f"v(d{index})"))
        for quantity in ("id", "gm", "gds", "vdsat", "vth"):
            lines.append(f"let {quantity}{index} = {vector}[{quantity}]")
        lines.append(f"print vgs{index} id{index} gm{index} gds{index} vdsat{index} vth{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines), devices


def _single(figures: dict[str, list[float]], what: str):
    def one(name: str) -> float:
        values = figures[name]
        if len(values) != 1:
            raise TableError(f"{what}: {name} printed {len(values)} times")
        return values[0]

    return one


def run_diodes(kit: Kit, device: str, condition: tuple[str, float]) -> list[tuple]:
    """Rows of one device at one condition, up to the first current that needs more vgs than the supply.

    A long device driven far past the supply runs its drain to hundreds of
    volts, and that one node leaves the currents of its neighbours in the
    deck 0.7 % off their sources. Such currents are therefore taken out and
    the deck is run again, at most MAX_ROUNDS times in all.
    """
    process, temp_c = condition
    counts: dict[float, int] = {}
    for _ in range(MAX_ROUNDS):
        deck, devices = diode_deck(kit, device, condition, counts)
        names = [f"{quantity}{index}" for index in range(len(devices)) for quantity in DIODE_FIGURES]
        figures = spice.run(deck, expect=names)
        one = _single(figures, f"{device} at {process} {temp_c:g} C")

        over: dict[float, int] = {}
        position: dict[float, int] = {}
        for index, (length, _) in enumerate(devices):
            place = position[length] = position.get(length, -1) + 1
            if not one(f"vgs{index}") <= SUPPLY_V and length not in over:
                over[length] = place
        if not over:
            break
        for length, place in over.items():
            if place < 2:
                raise TableError(f"{device} L {length:g} at {process} {temp_c:g} C: fewer than two currents within the {SUPPLY_V:g} V supply")
        counts.update(over)
    else:
        raise TableError(f"{device} at {process} {temp_c:g} C: vgs still passes the supply after {MAX_ROUNDS} runs")

    rows = []
    for index, (length, current) in enumerate(devices):
        what = f"{device} L {length:g} at {number(current)} A, {process} {temp_c:g} C"
        measured = one(f"id{index}")
        check_current(measured, current, what)
        vgs, gm = one(f"vgs{index}"), one(f"gm{index}")
        if not (vgs > 0 and gm > 0):
            raise TableError(f"{what}: vgs {vgs:.6g} V and gm {gm:.6g} S must both be positive")
        rows.append((
            process, temp_c, WIDTHS[device], length, current,
            vgs,
            gm / measured,
            abs(one(f"vdsat{index}")),
            one(f"gds{index}") / measured,
            # [vth] comes in the device's own polarity, so it is kept signed
            # and the native device shows its negative threshold
            one(f"vth{index}"),
        ))
    return rows


def common_points(rows: list[tuple]) -> tuple[list[tuple], dict[float, float]]:
    """Cut every condition of a length to the currents that all its conditions reached.

    Returns the kept rows and, by length, the lowest density left out.
    """
    by_length: dict[float, dict[tuple[str, float], list[tuple]]] = {}
    for row in sorted(rows, key=_order):
        by_length.setdefault(row[3], {}).setdefault((row[0], row[1]), []).append(row)

    kept, dropped = [], {}
    for length, groups in by_length.items():
        missing = [condition for condition in CONDITIONS if condition not in groups]
        if missing:
            raise TableError(f"L {length:g} lacks {', '.join(f'{p} {t:g} C' for p, t in missing)}")
        count = min(len(group) for group in groups.values())
        for condition in CONDITIONS:
            kept += groups[condition][:count]
        width = groups[NOMINAL][0][2]
        grid = currents(width)
        if count < len(grid):
            dropped[length] = grid[count] / width
    return kept, dropped


def leak_deck(kit: Kit, condition: tuple[str, float]) -> tuple[str, list[tuple[float, float, float]]]:
    process, temp_c = condition
    for w, l in LEAK_SIZES:
        check_sizes(kit, LEAK_DEVICE, w, [l])
    model = MODEL_PREFIX + LEAK_DEVICE

    lines = _deck_head(kit, "native leaker at zero gate voltage", process, temp_c)
    devices = []
    for w, l in LEAK_SIZES:
        for vds in LEAK_VDS:
            index = len(devices)
            lines.append(f"vd{index} d{index} 0 {vds:g}")
            lines.append(f"x{index} d{index} 0 0 0 {model} w={w:g} l={l:g}")
            devices.append((w, l, vds))
    lines += [".control", "op"]
    for index in range(len(devices)):
        lines.append(f"let leak{index} = -i(vd{index})")
        lines.append(f"print leak{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines), devices


def run_leak(kit: Kit, condition: tuple[str, float]) -> list[tuple]:
    deck, devices = leak_deck(kit, condition)
    figures = spice.run(deck, expect=[f"leak{index}" for index in range(len(devices))])
    process, temp_c = condition
    rows = []
    one = _single(figures, f"leaker at {process} {temp_c:g} C")
    for index, (w, l, vds) in enumerate(devices):
        current = one(f"leak{index}")
        if not current > 0:
            raise TableError(f"leaker W {w:g} L {l:g} VDS {vds:g} at {process} {temp_c:g} C: current {current:.6g} A is not positive")
        rows.append((process, temp_c, w, l, vds, current))
    return rows


def _order(row: tuple) -> tuple:
    return (CONDITIONS.index((row[0], row[1])), *row[2:5])


def _text(comment: str, header: tuple[str, ...], rows: list[tuple]) -> str:
    lines = [comment, ",".join(header)]
    for row in sorted(rows, key=_order):
        lines.append(",".join([row[0]] + [number(value) for value in row[1:]]))
    return "\n".join(lines) + "\n"


def generate(out: Path | str, kit: Kit | None = None, jobs: int = DEFAULT_JOBS) -> tuple[list[Path], list[str]]:
    """Write the four tables and return their paths and a note for every shortened length."""
    kit = kit or Kit.load()
    if jobs < 1:
        raise TableError(f"jobs must be at least 1, got {jobs}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice not found on PATH")
    banner = subprocess.run([ngspice, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = ngspice_version(banner.stdout + banner.stderr)
    comment = f"# generated by python -m aqueduct.tables from the {kit.root.name} combined library with ngspice {version}; do not edit"

    # every size is checked before the first deck runs
    for device in DEVICES:
        check_sizes(kit, device, WIDTHS[device], LENGTHS[device])
    for w, l in LEAK_SIZES:
        check_sizes(kit, LEAK_DEVICE, w, [l])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        diode_jobs = {
            (device, condition): pool.submit(run_diodes, kit, device, condition)
            for device in DEVICES
            for condition in CONDITIONS
        }
        leak_jobs = [pool.submit(run_leak, kit, condition) for condition in CONDITIONS]
        results = {key: job.result() for key, job in diode_jobs.items()}
        leaks = [row for job in leak_jobs for row in job.result()]

    texts, notes = {}, []
    for device in DEVICES:
        rows, dropped = common_points([row for condition in CONDITIONS for row in results[(device, condition)]])
        for length, density in sorted(dropped.items()):
            notes.append(f"{device} L {length:g}: densities from {number(density)} A/um need more than {SUPPLY_V:g} V and are left out")
        texts[f"{device}.csv"] = _text(comment, HEADER, rows)
    texts[f"{LEAK_NAME}.csv"] = _text(comment, LEAK_HEADER, leaks)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    return [out / name for name in texts], notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aqueduct.tables", description="write the gm/ID and leakage tables")
    parser.add_argument("--out", type=Path, default=Path("tables"))
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    paths, notes = generate(args.out, jobs=args.jobs)
    for note in notes:
        print(note)
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
