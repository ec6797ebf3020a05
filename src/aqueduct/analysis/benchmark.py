import argparse
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

from ..blocks import BiasTree
from ..pdk import Kit
from .bench_circuits import tree_circuit
from .breakdown import run_breakdown
from .montecarlo import run_monte_carlo

RECORD = Path("tables", "benchmark.json")
SAMPLES = 200
SEED = 1
SMALL = 20
CANDIDATES = (1, 2, 5, 10, 20)
# chunks within this fraction of the least CPU time are taken as equal, and
# the larger one wins because it writes fewer run folders and reads the kit
# fewer times
TIE = 0.05


class BenchmarkError(ValueError):
    pass


def cpu_seconds() -> float:
    """CPU time of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(label: str, action) -> tuple[float, float]:
    cpu, wall = cpu_seconds(), time.perf_counter()
    action()
    cpu, wall = cpu_seconds() - cpu, time.perf_counter() - wall
    print(f"{label}: {cpu:.1f} s CPU, {wall:.1f} s wall")
    return cpu, wall


def choose_chunk(cpu_by_chunk: dict[int, float], tie: float = TIE) -> int:
    """The chunk of least CPU time; near ties go to the larger chunk."""
    if not cpu_by_chunk:
        raise BenchmarkError("no chunk was timed")
    for chunk, cpu in cpu_by_chunk.items():
        if isinstance(chunk, bool) or not isinstance(chunk, int) or chunk < 1:
            raise BenchmarkError(f"chunk {chunk!r} is not a positive count")
        if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or not (math.isfinite(cpu) and cpu > 0):
            raise BenchmarkError(f"chunk {chunk} took {cpu!r} s of CPU")
    least = min(cpu_by_chunk.values())
    return max(chunk for chunk, cpu in cpu_by_chunk.items() if cpu <= least * (1.0 + tie))


def recorded_chunk(path: Path = RECORD) -> int:
    """The chunk that the committed benchmark chose, checked against its own timings."""
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"{path} is missing; make benchmark writes it")
    try:
        record = json.loads(path.read_text())
        timed = {int(row["chunk"]): row["cpu_s"] for row in record["chunks"]}
        chosen = record["chosen_chunk"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchmarkError(f"{path} does not read as a benchmark record: {error}") from None
    if choose_chunk(timed) != chosen:
        raise BenchmarkError(f"{path} chose chunks of {chosen!r}, but its own timings choose {choose_chunk(timed)}")
    return chosen


def sizer_cost(sized: dict) -> dict:
    """The sizer's decks and CPU seconds by stage, as the sized record holds them."""
    try:
        cost = sized["core"]["predicted"]["cost"]
        stages = {name: {"decks": int(entry["decks"]), "cpu_s": float(entry["cpu_s"])}
                  for name, entry in cost["stages"].items()}
        decks, cpu = int(cost["decks"]), float(cost["cpu_s"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchmarkError(f"the sized record holds no sizer cost: {error!r}") from None
    if not stages or decks != sum(entry["decks"] for entry in stages.values()):
        raise BenchmarkError(f"the sizer's {decks} decks are not the sum of its stages")
    return {"decks": decks, "cpu_s": cpu, "stages": stages}


def main(argv: list[str] | None = None) -> int:
    from .passives import run_record

    parser = argparse.ArgumentParser(prog="python -m aqueduct.analysis.benchmark",
                                     description="CPU time of the breakdown and of the Monte Carlo in chunks")
    parser.add_argument("--sized", type=Path, default=Path("build/bias_tree.json"))
    parser.add_argument("--out", type=Path, default=Path("build/benchmark"))
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    kit = Kit.load()
    sizer = sizer_cost(json.loads(args.sized.read_text()))
    circuit = tree_circuit(BiasTree.load(args.sized))
    jobs = args.jobs or len(os.sched_getaffinity(0))
    print(f"bias_tree at 27 C, {jobs} runs at once, one thread each")

    results = {}
    breakdown = measure("breakdown (operating point, scale deck, one .sens deck an output)",
                        lambda: results.setdefault("breakdown", run_breakdown(kit, circuit, folder=args.out / "breakdown",
                                                                              jobs=jobs)))
    nominal = results["breakdown"]
    rows = []
    for chunk in CANDIDATES:
        cpu, wall = measure(f"{SMALL} samples in chunks of {chunk}",
                            lambda: run_monte_carlo(kit, circuit, samples=SMALL, seed=SEED, temp=27.0,
                                                    folder=args.out / f"chunk{chunk}", jobs=jobs, chunk=chunk,
                                                    nominal=nominal))
        rows.append({"chunk": chunk, "samples": SMALL, "cpu_s": round(cpu, 2), "wall_s": round(wall, 2)})
    chosen = choose_chunk({row["chunk"]: row["cpu_s"] for row in rows})
    print(f"chosen: chunks of {chosen}")
    cpu, wall = measure(f"Monte Carlo, {SAMPLES} samples in chunks of {chosen}",
                        lambda: run_monte_carlo(kit, circuit, samples=SAMPLES, seed=SEED, temp=27.0,
                                                folder=args.out / "proof", jobs=jobs, chunk=chosen, nominal=nominal))
    command = "python -m aqueduct.analysis.benchmark " + " ".join(argv if argv is not None else sys.argv[1:])
    record = {
        "run": {**run_record(command.strip(), len(CANDIDATES) + 2), "jobs": jobs},
        "block": "bias_tree",
        "temp_c": 27.0,
        "seed": SEED,
        "breakdown": {"cpu_s": round(breakdown[0], 2), "wall_s": round(breakdown[1], 2)},
        "chunks": rows,
        "tie": TIE,
        "chosen_chunk": chosen,
        "proof": {"samples": SAMPLES, "chunk": chosen, "cpu_s": round(cpu, 2), "wall_s": round(wall, 2)},
        # the sizer's cost is compared by its deck count, which no machine changes
        "sizer": sizer,
    }
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
