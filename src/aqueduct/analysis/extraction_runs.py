import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .extraction_reading import CELL, COMMAND, CONFIG, ReportError, load_report
from .wiring import git_output

RUNS = Path("build", "extraction", "runs.json")
SCHEMATIC_CONFIG = Path("build", "extraction", "extraction_schematic.toml")
STARTED = "%Y-%m-%dT%H:%M:%SZ"

# the exit status of signoff run and the verdicts that go with it
VERDICTS = {0: ("PASS", "OPEN", "PARTIAL"), 1: ("FAIL",)}

# On the schematic every row that gates fails as not yet judged after
# extraction, so that run must end SIGNOFF FAIL. The extracted run may end
# either way, because a row it misses is what the document is there to show.
EXITS = {"extracted": (0, 1), "schematic": (1,)}


@dataclass(frozen=True)
class Plan:
    name: str
    words: tuple[str, ...]
    report: Path
    checks: tuple[str, ...]

    @property
    def command(self) -> str:
        return shlex.join(self.words)


def plans(config: Path = CONFIG, schematic_config: Path = SCHEMATIC_CONFIG) -> list[Plan]:
    """Both sign-off runs, in the order they are made."""
    return [
        Plan("extracted", ("signoff", "run", str(config), "--only", "drc,lvs,pex,spec"), report_of(config),
             ("drc", "lvs", "pex", "spec")),
        Plan("schematic", ("signoff", "run", str(schematic_config), "--only", "spec"), report_of(schematic_config),
             ("spec",)),
    ]


def report_of(config: Path) -> Path:
    """Where signoff run puts a configuration's report when the configuration sets no name."""
    return Path("build", "signoff", config.stem, "report.json")


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


# the schematic copy of the configuration

def write_schematic_config(config: Path, target: Path) -> None:
    """The configuration with the block's cell drawn as schematic only: layout = "" and lef = []."""
    if not config.is_file():
        raise ReportError(f"no configuration {config}")
    text = config.read_text()
    table = tomllib.loads(text)
    # a name of its own would send the copy's report to the extracted run's folder
    if "name" in table:
        raise ReportError(f"{config} sets name = {table['name']!r}, which its schematic copy would share")

    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("[")] + [len(lines)]
    found = []
    for start, end in zip(starts, starts[1:]):
        if lines[start].strip() != "[[cell]]":
            continue
        names = [index for index in range(start + 1, end)
                 if re.fullmatch(rf'name\s*=\s*"{CELL}"\s*(#.*)?', lines[index].strip())]
        if names:
            found.append((start, end, names[0]))
    if len(found) != 1:
        raise ReportError(f"{config} has {len(found)} [[cell]] tables named {CELL}, not one")
    start, end, name = found[0]
    kept = []
    for index in range(start, end):
        if index != name and re.match(r"(layout|lef)\s*=", lines[index].strip()):
            continue
        kept.append(lines[index])
        if index == name:
            kept += ['layout = ""', "lef = []"]
    copy = "\n".join(lines[:start] + kept + lines[end:]) + "\n"

    # an entry spread over several lines would defeat the edit above, so the copy is read back and compared
    for cell in table["cell"]:
        if cell.get("name") == CELL:
            cell.update(layout="", lef=[])
    if tomllib.loads(copy) != table:
        raise ReportError(f"the schematic copy of {config} differs from it in more than layout and lef")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(copy)


# running sign-off

def tree_state() -> tuple[str, bool]:
    """The commit checked out and whether anything outside build/ differs from it."""
    commit = git_output("rev-parse", "--short", "HEAD")
    status = git_output("status", "--porcelain", "--", ".", ":(exclude)build")
    if commit is None or status is None:
        raise ReportError("git cannot tell the commit and the state of the tree")
    return commit, bool(status)


def stamp(path: Path) -> tuple[int, int] | None:
    if not path.is_file():
        return None
    status = path.stat()
    return status.st_ino, status.st_mtime_ns


def sign_off(plan: Plan, log: Path) -> dict:
    """One sign-off run, judged by its exit status and the report it leaves."""
    commit, dirty = tree_state()
    before = stamp(plan.report)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        try:
            result = subprocess.run(plan.words, stdout=handle, stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise ReportError(f"{plan.command}: {error}") from None
    seconds = round(time.monotonic() - clock, 1)

    expected = EXITS[plan.name]
    if result.returncode not in expected:
        raise ReportError(f"{plan.command} exited {result.returncode}, where the {plan.name} run must exit "
                          f"{' or '.join(map(str, expected))}; see {log}")
    if stamp(plan.report) in (None, before):
        raise ReportError(f"{plan.command} left no report {plan.report}; see {log}")
    report = load_report(plan.report)
    if report.get("verdict") not in VERDICTS[result.returncode]:
        raise ReportError(f"{plan.report} gives the verdict {report.get('verdict')!r}, "
                          f"but {plan.command} exited {result.returncode}")
    missing = [check for check in plan.checks if check not in report["checks"]]
    if missing:
        raise ReportError(f"{plan.report} holds no {', '.join(missing)}, which {plan.command} was to run")

    run = {"command": plan.command, "commit": commit, "dirty": dirty, "started": started.strftime(STARTED),
           "seconds": seconds, "exit": result.returncode, "verdict": report["verdict"],
           "report": str(plan.report), "sha256": digest(plan.report), "log": str(log)}
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < (os.cpu_count() or 0):
        run["cpus"] = ",".join(map(str, cpus))
    return run


def run_both(config: Path, schematic_config: Path, path: Path) -> dict:
    """Both runs, in order, recorded in path once both have ended as expected."""
    write_schematic_config(config, schematic_config)
    runs = {}
    for plan in plans(config, schematic_config):
        runs[plan.name] = sign_off(plan, path.parent / f"{plan.name}_run.log")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(runs, indent=2) + "\n")
    return runs


# the record

FIELDS = {"command": str, "commit": str, "dirty": bool, "started": str, "seconds": (int, float), "exit": int,
          "verdict": str, "report": str, "sha256": str}


def load_runs(path: Path, reports: dict[str, Path]) -> dict:
    """The record of both runs, held against the reports that are about to be read."""
    if not path.is_file():
        raise ReportError(f"no record of the sign-off runs {path}; run {COMMAND} --run")
    try:
        runs = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is garbled: {error}") from None
    if not isinstance(runs, dict):
        raise ReportError(f"{path} holds no table of runs")

    for name, report in reports.items():
        run = runs.get(name)
        if not isinstance(run, dict):
            raise ReportError(f"{path} records no {name} run")
        for key, kind in FIELDS.items():
            # bool is a kind of int in Python, and a flag is no exit status
            if not isinstance(run.get(key), kind) or (kind is not bool and isinstance(run.get(key), bool)):
                raise ReportError(f"{path}: the {name} run has no {key} of the right kind")
        if not re.fullmatch(r"[0-9a-f]{4,40}", run["commit"]):
            raise ReportError(f"{path}: the {name} run's commit {run['commit']!r} is no commit")
        try:
            datetime.strptime(run["started"], STARTED)
        except ValueError:
            raise ReportError(f"{path}: the {name} run's start {run['started']!r} is not {STARTED}") from None
        if not math.isfinite(run["seconds"]) or run["seconds"] < 0:
            raise ReportError(f"{path}: the {name} run took {run['seconds']} s")
        if run["exit"] not in EXITS[name] or run["verdict"] not in VERDICTS[run["exit"]]:
            raise ReportError(f"{path}: the {name} run exited {run['exit']} with {run['verdict']}")
        if Path(run["report"]) != report:
            raise ReportError(f"{path}: the {name} run wrote {run['report']}, not {report}")
        if not report.is_file():
            raise ReportError(f"no sign-off report {report}")
        if digest(report) != run["sha256"]:
            raise ReportError(f"{report} is no longer the report that the {name} run in {path} left; "
                              f"run {COMMAND} --run")
    return runs
