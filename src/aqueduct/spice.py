import re
import shutil
import subprocess
import tempfile
from collections.abc import Iterable
from pathlib import Path

DECK_NAME = "deck.sp"
STDOUT_NAME = "ngspice.out"
STDERR_NAME = "ngspice.err"
TAIL_LINES = 25
ERROR_SUMMARY_LINES = 3

# every ngspice run is single threaded; numdgt widens `print` to 13 significant
# digits, because `echo $&vec` is fixed at 6 and loses Monte Carlo resolution
SPICEINIT = "set num_threads=1\nset numdgt=12\n"

# lines of ngspice 45 output that void a run even when it exits with code 0
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"could not find a valid modelname",
        r"unable to find definition of model",
        r"singular matrix",
        r"no convergence",
        r"dc solution failed",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"simulation interrupted",
        r"fatal error",
        r"is not available or has zero length",
    )
]

# figures are written with `print name` from the .control block
FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s+=(.*)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class SpiceError(RuntimeError):
    def __init__(self, message: str, workdir: Path | None = None, log: str = ""):
        text = message
        if workdir is not None:
            text += f" (run folder {workdir})"
        if log:
            text += "\n--- ngspice log tail ---\n" + log
        super().__init__(text)
        self.workdir = workdir
        self.log = log


def library_line(kit, section: str) -> str:
    return f'.lib "{kit.library}" {section}'


def continuous_lines(kit, section: str) -> list[str]:
    """A library section's parameters and continuous models, without its legacy discrete models.

    The discrete models (RF devices, vpp capacitors, SONOS, SRAM) take about
    4 s of every run to read and none of the project's devices uses them.
    """
    text = Path(kit.library).read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text, re.M | re.S)
    if not match:
        raise SpiceError(f"no section {section!r} in {kit.library}")
    lines, includes = [], 0
    for line in match[1].splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            lines.append(line)
        elif line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip('"')
            if target.startswith("continuous/"):
                lines.append(f'.include "{Path(kit.library).parent / target}"')
                includes += 1
    if not includes:
        raise SpiceError(f"section {section!r} of {kit.library} includes no continuous models")
    return lines


def parse_figures(text: str) -> dict[str, list[float]]:
    figures: dict[str, list[float]] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value):
            raise SpiceError(f"figure line does not parse as a number: {line.strip()!r}")
        figures.setdefault(name, []).append(float(value))
    return figures


def error_lines(text: str, allow: Iterable[str] = ()) -> list[str]:
    allowed = [entry.lower() for entry in allow]
    found = []
    for line in text.splitlines():
        if any(entry in line.lower() for entry in allowed):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            found.append(line.strip())
    return found


def _tail(*texts: str) -> str:
    lines = "\n".join(texts).splitlines()
    return "\n".join(lines[-TAIL_LINES:])


def run(
    deck: str,
    *,
    workdir: Path | None = None,
    expect: Iterable[str] = (),
    allow: Iterable[str] = (),
    keep: bool = False,
) -> dict[str, list[float]]:
    """Run one deck in batch mode and return its printed figures by name.

    ngspice lowercases vector names, so the figure names are lower case.
    Lines containing any string of `allow` are not treated as errors. A run
    folder made here is removed after a clean run unless `keep` is set, and
    is always kept after a failure.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")

    fresh = workdir is None
    folder = Path(tempfile.mkdtemp(prefix="aqueduct-spice-")) if fresh else Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK_NAME).write_text(deck if deck.endswith("\n") else deck + "\n")

    with open(folder / STDOUT_NAME, "w") as out, open(folder / STDERR_NAME, "w") as err:
        result = subprocess.run(
            [ngspice, "-b", DECK_NAME], cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL
        )
    stdout = (folder / STDOUT_NAME).read_text(errors="replace")
    stderr = (folder / STDERR_NAME).read_text(errors="replace")
    log = _tail(stdout, stderr)

    errors = error_lines(stdout + "\n" + stderr, allow)
    summary = "; ".join(dict.fromkeys(errors[:ERROR_SUMMARY_LINES]))
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with code {result.returncode}: {summary}", folder, log)
    if errors:
        raise SpiceError(f"ngspice reported an error: {summary}", folder, log)
    try:
        figures = parse_figures(stdout)
    except SpiceError as error:
        raise SpiceError(str(error), folder, log) from None
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SpiceError(f"expected figures not printed: {', '.join(missing)}", folder, log)

    if fresh and not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return figures
