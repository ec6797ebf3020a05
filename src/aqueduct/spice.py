import logging
import re
import shutil
import subprocess
import tempfile
import threading
from collections.abc import Iterable, Sequence
from dataclasses import dataclass
from pathlib import Path

from spicelib import RawRead, SimRunner
from spicelib.sim.run_task import RunTask
from spicelib.sim.simulator import run_function
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

DECK_NAME = "deck.sp"
INPUT_NAME = "input.sp"
RAW_NAME = "deck.raw"
TAIL_LINES = 25
ERROR_SUMMARY_LINES = 3
# spicelib's wait on a run; a guard against a hung process, never a result
RUN_TIMEOUT_S = 3600.0
# how often a wait for a free worker looks for runs whose threads died
SLOT_CHECK_S = 1.0

# Every run is single threaded. numdgt widens `print` to 13 significant
# digits, because `echo $&vec` is fixed at 6 and loses Monte Carlo resolution.
# ngspice reads the run folder's .spiceinit in place of the user's, and its
# -D switch does not take numdgt ("Excuse me??").
SPICEINIT = "set num_threads=1\nset numdgt=12\n"
SWITCHES: list[str] = []
CONTROL_BLOCK = re.compile(r"^\s*\.control\b", re.I | re.M)

# spicelib logs every run without a raw file of its own name as an error,
# which a control deck is unless it writes one; the runner judges each run
logging.getLogger("spicelib.RunTask").setLevel(logging.CRITICAL)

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
        r"no such command available",
    )
]

# figures are written with `print name` from the .control block
FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s+=(.*)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class SpiceError(RuntimeError):
    def __init__(self, message: str, workdir: Path | None = None, log: str = "", log_file: Path | None = None):
        places = [] if workdir is None else [f"run folder {workdir}"]
        if log_file is not None:
            places.append(f"log {log_file}")
        text = message
        if places:
            text += f" ({', '.join(places)})"
        if log:
            text += "\n--- ngspice log tail ---\n" + log
        super().__init__(text)
        self.message = message
        self.workdir = workdir
        self.log = log
        self.log_file = log_file


# ngspice runs started, failed ones included
_decks_run = 0
_decks_lock = threading.Lock()


def decks_run() -> int:
    """ngspice runs started by run_deck and run_many in this process, failed ones included."""
    return _decks_run


def _count_deck() -> None:
    global _decks_run
    with _decks_lock:
        _decks_run += 1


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


RESISTOR_CORNERS = ("nom", "high", "low")


def corner_lines(kit, process: str, res: str = "nom") -> list[str]:
    """A process section's lines with the resistor and capacitor parameters of another corner.

    The kit's sections pair the fet corners with nominal passives (and tt
    with the passive corners alone, in hh and ll); a crossing such as ss
    with resistors and capacitors high takes the ss section and swaps its
    parameters_res_nom and parameters_cap_nom includes, as sign-off does.
    """
    if res not in RESISTOR_CORNERS:
        raise SpiceError(f"resistor corner {res!r} is not one of {', '.join(RESISTOR_CORNERS)}")
    lines = continuous_lines(kit, process)
    if res == "nom":
        return lines
    for kind in ("res", "cap"):
        nominal = f"parameters_{kind}_nom.spice"
        hits = [index for index, line in enumerate(lines) if line.endswith(nominal + '"')]
        if len(hits) != 1:
            raise SpiceError(f"section {process!r} has {len(hits)} includes of {nominal}, not one")
        lines[hits[0]] = lines[hits[0]].replace(nominal, f"parameters_{kind}_{res}.spice")
    return lines


# the sign-off configuration's solver options, for the decks that size and study the block: under gmin
# stepping the res_xhigh_po card's body, whose resistance turns negative far outside the supply, let
# the solver settle false points with nodes many volts beyond the rails, and so did ngspice's first,
# unstepped Newton solve from zero (a body at 29 kV at ss, resistors low, -40 C, 1.08 V, on a sizing
# made before this option and not kept); noopiter skips that solve, so every operating point comes
# from source stepping. A shunt of 1e15 ohm from every node to ground, a femtoampere at 1 V, keeps the
# small-signal solve of the extracted core from going wrong: without it the supply ripple at 160 kHz at
# sf, 85 C, 1.2 V came out 712 %/V under KLU and 8.08 under the default solver, where a transient run
# with a 10 mV sine on VDD measured 8.14, and with it both solvers give 8.08. It does not cure every
# deck (design review, L10)
SOLVER_OPTIONS = [".option gminsteps=0 noopiter rshunt=1e15"]
# a deck with node sets takes its first Newton solve from them, which noopiter would skip
GUIDED_OPTIONS = [".option gminsteps=0 rshunt=1e15"]


def bench_at_corner(kit, bench: str, cells: str, process: str, temp: float, vdd: float, res: str = "nom",
                    extra: Iterable[str] = (), guided: bool = False) -> str:
    """A bench deck as sign-off runs it: its title, the corner's models, the temperature and supply, the cells.

    A guided deck carries node sets in `extra` and the solver options that start from them.
    """
    title, _, body = bench.partition("\n")
    options = GUIDED_OPTIONS if guided else SOLVER_OPTIONS
    return "\n".join([title, *corner_lines(kit, process, res), *options, f".temp {temp:g}", f".param vdd={vdd:g}",
                      cells.rstrip("\n"), *extra, body])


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


class KitNgspice(NGspiceSimulator):
    """ngspice as spicelib runs it, reading the kit as a plain ngspice run does."""

    # spicelib's default -D ngbehavior=kiltpsa would read the kit under PSPICE
    # and LTspice rules
    _compatibility_mode = None

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None,
            cwd=None, exe_log=False) -> int:
        """spicelib's ngspice command, run in the deck's own folder.

        Under -r, batch ngspice runs the circuit once more after a control
        block, so -r is given only to a deck without one. Such a deck writes
        its own raw file.
        """
        if not cls.is_available():
            raise SpiceError("ngspice not found on PATH")
        netlist = Path(netlist_file)
        command = cls.spice_exe + list(cmd_line_switches or [])
        command += ["-b", "-o", netlist.with_suffix(".log").name]
        if not CONTROL_BLOCK.search(netlist.read_text(errors="replace")):
            command += ["-r", netlist.with_suffix(".raw").name]
        command.append(netlist.name)
        _count_deck()
        with open(netlist.with_suffix(".exe.log"), "w") as output:
            return run_function(command, timeout=timeout, stdout=output, stderr=subprocess.STDOUT,
                                cwd=cwd or netlist.parent)


def _simulator() -> type[KitNgspice]:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")
    KitNgspice.spice_exe = [ngspice]
    KitNgspice.process_name = KitNgspice.guess_process_name(ngspice)
    return KitNgspice


@dataclass
class Run:
    folder: Path
    figures: dict[str, list[float]]
    raw: RawRead | None = None


def _write(folder: Path, name: str, deck: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # a reused folder keeps no output of an earlier run, which would be judged as this one's
    for stale in (DECK_NAME, INPUT_NAME):
        for suffix in (".log", ".fail", ".exe.log", ".raw"):
            (folder / stale).with_suffix(suffix).unlink(missing_ok=True)
    path = folder / name
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    return path


def _judge(folder: Path, netlist: Path, returncode: int, expect: Iterable[str], allow: Iterable[str],
           raw: bool, raw_expect: Iterable[str] = ()) -> Run:
    texts = []
    for suffix in (".log", ".fail", ".exe.log"):
        path = netlist.with_suffix(suffix)
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    log = _tail(*texts)
    output = "\n".join(texts)

    errors = error_lines(output, allow)
    summary = "; ".join(dict.fromkeys(errors[:ERROR_SUMMARY_LINES]))
    if returncode != 0:
        raise SpiceError(f"ngspice exited with code {returncode}: {summary}", folder, log)
    if not netlist.with_suffix(".log").is_file():
        raise SpiceError("ngspice wrote no log", folder, log)
    if errors:
        raise SpiceError(f"ngspice reported an error: {summary}", folder, log)
    # figures come from a control block's print lines; a deck without one
    # ends its log with batch statistics such as "Stack = 0 bytes."
    figures = {}
    if CONTROL_BLOCK.search(netlist.read_text(errors="replace")):
        try:
            figures = parse_figures(netlist.with_suffix(".log").read_text(errors="replace"))
        except SpiceError as error:
            raise SpiceError(str(error), folder, log) from None
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SpiceError(f"expected figures not printed: {', '.join(missing)}", folder, log)

    result = Run(folder, figures)
    if raw:
        path = folder / RAW_NAME
        if not path.is_file():
            raise SpiceError(f"no raw file {RAW_NAME}", folder, log)
        # reading only the wanted vectors keeps a .sens file of 60,000 quick; without a list every
        # vector is read at once, because spicelib's lazy reading of one vector at a time took
        # about 40 MB and 0.2 s for an operating point of 400 nodes
        wanted = list(raw_expect) or "*"
        try:
            result.raw = RawRead(path, traces_to_read=wanted, verbose=False)
            names = {name.lower() for name in result.raw.get_trace_names()}
        except Exception as error:
            raise SpiceError(f"raw file {RAW_NAME} does not read: {str(error)[:200]}", folder, log) from None
        # spicelib reads a garbled file as one without vectors
        if not names:
            raise SpiceError(f"raw file {RAW_NAME} does not read: it holds no vectors", folder, log)
        missing = [name for name in raw_expect if name.lower() not in names]
        if missing:
            raise SpiceError(f"raw file {RAW_NAME} lacks {', '.join(missing[:5])}", folder, log)
    return result


def _verdict(folder: Path, netlist: Path, returncode: int, log_file: Path | None, *judged) -> Run:
    try:
        return _judge(folder, netlist, returncode, *judged)
    except SpiceError as error:
        # name the log this run wrote, or its console output when ngspice wrote none
        named = next((Path(path) for path in (log_file, netlist.with_suffix(".exe.log"))
                      if path is not None and Path(path).is_file()), None)
        raise SpiceError(error.message, error.workdir, error.log, named) from None


class _Workers:
    """Free workers of a batch. A run gives its worker back once, when it ends."""

    def __init__(self, jobs: int):
        self._free = threading.Semaphore(jobs)
        self._lock = threading.Lock()
        self._given: set[int] = set()

    def take(self, tasks: Sequence[RunTask]) -> None:
        # spicelib's thread never calls back when it dies of an exception it does not catch (a failed
        # rename of the log, a BaseException from the simulator), so a wait also frees dead threads' workers
        while not self._free.acquire(timeout=SLOT_CHECK_S):
            for index, task in enumerate(tasks):
                if not task.is_alive():
                    self.give(index)

    def give(self, index: int) -> None:
        with self._lock:
            if index in self._given:
                return
            self._given.add(index)
        self._free.release()

    def on_end(self, index: int):
        def ended(raw_file, log_file):
            self.give(index)
        return ended


def run_deck(
    deck: str,
    *,
    workdir: Path | None = None,
    expect: Iterable[str] = (),
    allow: Iterable[str] = (),
    keep: bool = False,
    raw: bool = False,
    raw_expect: Iterable[str] = (),
) -> Run:
    """Run one deck through spicelib and return its printed figures by name.

    ngspice lowercases vector names, so the figure names are lower case. Lines
    containing any string of `allow` are not treated as errors. With `raw` the
    results are also read from deck.raw, which ngspice writes for a deck
    without a control block and a control block must write itself. A run folder
    made here is removed after a clean run unless `keep` is set, and is always
    kept after a failure.
    """
    simulator = _simulator()
    fresh = workdir is None
    folder = Path(tempfile.mkdtemp(prefix="aqueduct-spice-")) if fresh else Path(workdir)
    netlist = _write(folder, DECK_NAME, deck)
    returncode = simulator.run(netlist, SWITCHES, timeout=RUN_TIMEOUT_S, exe_log=True)
    result = _verdict(folder, netlist, returncode, netlist.with_suffix(".log"), expect, allow, raw, raw_expect)
    if fresh and not keep and not raw:
        shutil.rmtree(folder, ignore_errors=True)
    return result


def run(
    deck: str,
    *,
    workdir: Path | None = None,
    expect: Iterable[str] = (),
    allow: Iterable[str] = (),
    keep: bool = False,
) -> dict[str, list[float]]:
    """Figures of one run; see run_deck."""
    return run_deck(deck, workdir=workdir, expect=expect, allow=allow, keep=keep).figures


def run_many(
    decks: Sequence[str],
    *,
    folder: Path,
    jobs: int,
    expect: Iterable[str] = (),
    allow: Iterable[str] = (),
    raw: bool = False,
    raw_expect: Iterable[str] = (),
    raw_expect_each: Sequence[Iterable[str]] | None = None,
    expect_each: Sequence[Iterable[str]] | None = None,
) -> list[Run]:
    """Run decks side by side through spicelib's SimRunner, one folder and one thread each.

    At most `jobs` decks run at once, the next one starting as soon as one
    ends. Results come back in the order of `decks`. Any run that fails fails
    the whole call, naming its folder and log. `expect_each` and
    `raw_expect_each` give each deck its own names in place of the shared
    `expect` and `raw_expect`.
    """
    for each in (expect_each, raw_expect_each):
        if each is not None and len(each) != len(decks):
            raise SpiceError(f"{len(each)} name lists for {len(decks)} decks")
    if jobs < 1:
        raise SpiceError(f"{jobs} workers cannot run anything")
    simulator = _simulator()
    expect, allow, raw_expect = list(expect), list(allow), list(raw_expect)
    folder = Path(folder)
    runner = SimRunner(simulator=simulator, parallel_sims=jobs, timeout=RUN_TIMEOUT_S)
    workers = _Workers(jobs)
    folders: list[Path] = []
    tasks: list[RunTask] = []

    # spicelib's wait for a free worker polls every 0.1 s and its wait for the
    # batch sleeps 1 s at a time, so the batch hands out its workers itself
    # and joins each run
    try:
        for index, deck in enumerate(decks):
            run_folder = folder / f"run{index:03d}"
            source = _write(run_folder, INPUT_NAME, deck)
            workers.take(tasks)
            try:
                # spicelib copies the input to deck.sp, whose log and raw file take its name
                task = runner.run(source, wait_resource=False, callback=workers.on_end(index),
                                  callback_on_error=True, switches=SWITCHES, run_filename=DECK_NAME, exe_log=True)
            except BaseException:
                workers.give(index)
                raise
            if task is None:
                workers.give(index)
                raise SpiceError("spicelib did not start a run", run_folder)
            folders.append(run_folder)
            tasks.append(task)
    finally:
        for task in tasks:
            task.join()

    results = []
    for index, (run_folder, task) in enumerate(zip(folders, tasks)):
        figures = expect if expect_each is None else list(expect_each[index])
        vectors = raw_expect if raw_expect_each is None else list(raw_expect_each[index])
        results.append(_verdict(run_folder, run_folder / DECK_NAME, task.retcode, task.log_file,
                                figures, allow, raw, vectors))
    return results
