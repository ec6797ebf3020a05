import concurrent.futures
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .extraction_reading import (BODY, COMMAND, NUMBER, SUPPLY_ROWS, Coupling, Reference, ReportError, Result, Where,
                                 column, core_rails, load_report, load_tree, parse_where, point_figures,
                                 read_couplings, spec_rows)
from .wiring import FEMTO, farads, provenance

STUDY = Path("build", "extraction", "groups")
# a deck copied out of a sign-off run must give sign-off's own figure back
REPRODUCED = 1e-4
MOST_JOBS = 3


# which line's wiring moves the supply figure

GROUPS = {
    "outputs": "the output lines (every capacitor on an OUTk)",
    "outputs_vss": "the output lines' capacitors to VSS-referenced nets",
    "outputs_vdd": "the output lines' capacitors to VDD-referenced nets",
    "iref": "IREF",
    "ncas": "NCAS",
    "rest": "every other capacitor (the rest of the core, the array's inner nodes, VDD to VSS)",
    "all": "all wiring",
}


def is_output(net: str) -> bool:
    return re.fullmatch(r"out\d+", net.lower()) is not None


def in_group(coupling: Coupling, group: str, reference: Reference) -> bool:
    nets = (coupling.first.lower(), coupling.second.lower())
    output = next((net for net in nets if is_output(net)), None)
    if group == "outputs":
        return output is not None
    if group in ("outputs_vss", "outputs_vdd"):
        return output is not None and reference.rail(coupling.far(output)) == group[-3:].upper()
    if group in ("iref", "ncas"):
        return group in nets
    if group == "rest":
        return output is None and "iref" not in nets and "ncas" not in nets
    if group == "all":
        return True
    raise ReportError(f"no group {group}")


def without(text: str, group: str, reference: Reference) -> tuple[str, int, float]:
    """The netlist without the group's capacitors, with how many went and their sum in fF."""
    match = BODY.search(text)
    if not match:
        raise ReportError(f"no subcircuit {CELL} to edit")
    statements: list[list[str]] = []
    for line in match[0].splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])

    kept, dropped, total = [], 0, 0.0
    for lines in statements:
        if lines[0][:1] in "Cc":
            statement = " ".join([lines[0]] + [line[1:] for line in lines[1:]])
            words = statement.split()
            if len(words) != 4:
                raise ReportError(f"capacitor line that this edit cannot read: {statement}")
            coupling = Coupling(words[0], words[1], words[2], farads(words[3], statement))
            if in_group(coupling, group, reference):
                dropped += 1
                total += coupling.farads / FEMTO
                continue
        kept += lines
    return text[:match.start()] + "\n".join(kept) + text[match.end():], dropped, total


def run_deck(folder: Path) -> dict[str, float]:
    """ngspice on one copied deck, on one thread; both supply figures or a failure."""
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for name in SUPPLY_ROWS.values():
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", result.stdout, re.M)
        if len(found) != 1:
            raise ReportError(f"{folder}: ngspice exited {result.returncode} and printed {name} {len(found)} times")
        figures[name] = float(found[0])
    if result.returncode != 0:
        raise ReportError(f"{folder}: ngspice exited {result.returncode}")
    figures["seconds"] = round(time.monotonic() - started, 2)
    return figures


def copy_deck(source: Path, target: Path, cells: str | None = None) -> None:
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise ReportError(f"no {source / name}")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copyfile(source / "run.sp", target / "run.sp")
    (target / "cells.spice").write_text(cells if cells is not None else (source / "cells.spice").read_text())


def worst_points(extracted: dict[str, Result]) -> dict[str, Where]:
    return {row: extracted[row].where for row in SUPPLY_ROWS}


def invocation() -> list[str]:
    """The words that started this process, as far as it can tell them: CPU pinning, then the command."""
    words = []
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < (os.cpu_count() or 0):
        words += ["taskset", "-c", ",".join(map(str, cpus))]
    # the command line, whether it came through the aqueduct entry point or python -m aqueduct.cli
    if Path(sys.argv[0]).name == "aqueduct" or Path(sys.argv[0]).parts[-2:] == ("aqueduct", "cli.py"):
        return words + [COMMAND]
    return words + ["python", "-m", "aqueduct.analysis.extraction_report"]


def study(config: Path, schematic_report: Path, extracted_report: Path, sized: Path, out: Path, jobs: int,
          words: list[str]) -> dict:
    """The supply figures at the extracted run's worst points, with one group of wiring removed at a time.

    The decks are sign-off's own, copied from both runs' folders; the extracted
    block's capacitors are edited in the copy of cells.spice.
    """
    rows = spec_rows(config)
    extracted = column(load_report(extracted_report), rows, False, extracted_report)
    points = {}
    for row, where in worst_points(extracted).items():
        points.setdefault(where.folder, {"where": where.text, "worst_of": []})["worst_of"].append(row)

    runs_folder = {"schematic": schematic_report.parent / "spec" / "supply",
                   "extracted": extracted_report.parent / "spec" / "supply"}
    tasks = []
    for folder, point in points.items():
        base = out / folder
        copy_deck(runs_folder["schematic"] / folder, base / "schematic")
        copy_deck(runs_folder["extracted"] / folder, base / "extracted")
        tasks += [(folder, "schematic", base / "schematic"), (folder, "extracted", base / "extracted")]
        cells_path = runs_folder["extracted"] / folder / "cells.spice"
        couplings, nets = read_couplings(cells_path)
        reference = Reference(core_rails(load_tree(sized)), nets)
        cells = cells_path.read_text()
        point["removed"] = {}
        point["vdd_to_vss_ff"] = round(sum(coupling.farads / FEMTO for coupling in couplings
                                           if {coupling.first.lower(), coupling.second.lower()} == {"vdd", "vss"}), 3)
        for group in GROUPS:
            edited, count, total = without(cells, group, reference)
            if count == 0:
                raise ReportError(f"group {group} holds no capacitor")
            copy_deck(runs_folder["extracted"] / folder, base / f"without_{group}", edited)
            point["removed"][group] = {"capacitors": count, "ff": round(total, 3)}
            tasks.append((folder, f"without_{group}", base / f"without_{group}"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run_deck(task[2]), tasks))
    for (folder, variant, _), figures in zip(tasks, results):
        points[folder].setdefault("figures", {})[variant] = figures

    # the copied decks must give back sign-off's own figures
    for folder, point in points.items():
        where = points[folder]["where"]
        for variant, report in (("schematic", schematic_report), ("extracted", extracted_report)):
            for row, name in SUPPLY_ROWS.items():
                signed = point_figures(report.parent / "spec" / "values.csv", row)
                key = next((key for key in signed if parse_where(key).folder == folder), None)
                if key is None:
                    raise ReportError(f"{report.parent / 'spec' / 'values.csv'} has no {row} at {where}")
                again = point["figures"][variant][name]
                if abs(again - signed[key]) > REPRODUCED * abs(signed[key]):
                    raise ReportError(f"the copied {variant} deck at {where} gives {again} for {row}, "
                                      f"where sign-off gave {signed[key]}")
                point.setdefault("signed", {}).setdefault(variant, {})[name] = signed[key]

    made = provenance(" ".join([*invocation(), *map(shlex.quote, words)]))
    record = {"made": made, "ngspice_runs": len(tasks), "points": points}
    (out / "study.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def deviation(record: dict) -> float:
    """The largest difference in percent between a copied deck and sign-off's own figure."""
    found = 0.0
    for point in record["points"].values():
        for variant, signed in point["signed"].items():
            for name, value in signed.items():
                found = max(found, 100 * abs(point["figures"][variant][name] - value) / abs(value))
    return found


def load_study(out: Path) -> dict:
    path = out / "study.json"
    if not path.is_file():
        raise ReportError(f"no study {path}; run {COMMAND} --study")
    record = json.loads(path.read_text())
    for folder, point in record.get("points", {}).items():
        for variant in ["schematic", "extracted"] + [f"without_{group}" for group in GROUPS]:
            figures = point.get("figures", {}).get(variant, {})
            for name in SUPPLY_ROWS.values():
                if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name]):
                    raise ReportError(f"{path}: {folder} {variant} has no figure {name}")
                if variant in ("schematic", "extracted") and name not in point.get("signed", {}).get(variant, {}):
                    raise ReportError(f"{path}: {folder} {variant} lacks sign-off's own {name}")
    if not record.get("points"):
        raise ReportError(f"{path} holds no point")
    return record
