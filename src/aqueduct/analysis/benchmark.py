import argparse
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

SAMPLES = 200
SEED = 1
SMALL = 20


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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aqueduct.analysis.benchmark",
                                     description="CPU time of the breakdown against the Monte Carlo")
    parser.add_argument("--sized", type=Path, default=Path("build/bias_tree.json"))
    parser.add_argument("--out", type=Path, default=Path("build/benchmark"))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    kit = Kit.load()
    circuit = tree_circuit(BiasTree.load(args.sized))
    jobs = args.jobs or len(os.sched_getaffinity(0))
    print(f"bias_tree at 27 C, {jobs} runs at once, one thread each")

    results = {}
    measure("breakdown (operating point, scale deck, one .sens deck an output)",
            lambda: results.setdefault("breakdown", run_breakdown(kit, circuit, folder=args.out / "breakdown", jobs=jobs)))
    nominal = results["breakdown"]
    measure(f"Monte Carlo, {SAMPLES} samples in chunks of 20",
            lambda: run_monte_carlo(kit, circuit, samples=SAMPLES, seed=SEED, temp=27.0, folder=args.out / "mc200",
                                    jobs=jobs, nominal=nominal))
    measure(f"{SMALL} samples as one chunk of {SMALL}",
            lambda: run_monte_carlo(kit, circuit, samples=SMALL, seed=SEED, temp=27.0, folder=args.out / "one",
                                    jobs=1, chunk=SMALL, nominal=nominal))
    measure(f"{SMALL} samples as four chunks of 5",
            lambda: run_monte_carlo(kit, circuit, samples=SMALL, seed=SEED, temp=27.0, folder=args.out / "fives",
                                    jobs=jobs, chunk=5, nominal=nominal))
    measure(f"{SMALL} samples as {SMALL} single runs",
            lambda: run_monte_carlo(kit, circuit, samples=SMALL, seed=SEED, temp=27.0, folder=args.out / "single",
                                    jobs=jobs, chunk=1, nominal=nominal))
    return 0


if __name__ == "__main__":
    sys.exit(main())
