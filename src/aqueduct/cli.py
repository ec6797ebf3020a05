import argparse
import json
import os
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from . import layout, lef, netlist
from .blocks import BiasTree


def size(args: argparse.Namespace) -> int:
    from .pdk import Kit
    from .sizing import size_bias_tree, size_mirror_array
    from .sizing.cost import Ledger

    kit = Kit.load()
    ledger = Ledger()
    with ledger.stage("mirror_array"):
        array = size_mirror_array(kit, target_pct=args.target)
    print(f"mirror_array: unit W {array.unit_w:g} um (two segments of {array.segment.w:g}) L {array.segment.l:g} um, "
          f"sigma {array.predicted['sigma_pct']:.3f} %")
    tree = size_bias_tree(kit, args.tables, array=array, jobs=args.jobs, ledger=ledger)
    tree.save(args.out)
    print(f"bias_tree: {json.dumps(tree.predicted)}")
    print(f"wrote {args.out}")
    return 0


@dataclass(frozen=True)
class Writers:
    """How a block of the sized tree becomes its netlist and, once drawn, its GDS and LEF."""

    netlist: Callable[[BiasTree], str]
    draw: Callable[[BiasTree], layout.Drawing] | None = None
    directions: Callable[[BiasTree], dict[str, str]] = dict


BLOCKS = {
    "mirror_array": Writers(lambda tree: netlist.mirror_array(tree.array),
                            lambda tree: layout.draw_mirror_array(tree.array),
                            lambda tree: {"IREF": "INPUT", "NCAS": "INPUT"}
                            | {f"OUT{k}": "OUTPUT" for k in range(1, tree.array.outputs + 1)}),
    "bias_core": Writers(lambda tree: netlist.bias_core(tree.core), lambda tree: layout.draw_bias_core(tree.core),
                         lambda tree: {"IREF": "OUTPUT", "NCAS": "OUTPUT"}),
    "bias_tree": Writers(netlist.bias_tree, layout.draw_bias_tree,
                         lambda tree: {f"OUT{k}": "OUTPUT" for k in range(1, tree.array.outputs + 1)}),
}


def build(args: argparse.Namespace) -> int:
    tree = BiasTree.load(args.sized)
    out = Path(args.out)
    written = []
    for name, writers in BLOCKS.items():
        written.append((out / "netlist" / f"{name}.spice", writers.netlist(tree)))
        if writers.draw is not None:
            drawing = writers.draw(tree)
            written.append((out / "gds" / f"{name}.gds", drawing))
            written.append((out / "lef" / f"{name}.lef", lef.write(drawing, writers.directions(tree))))
    for name, draw in layout.DEVICE_CELLS.items():
        drawing = draw()
        written.append((out / "gds" / f"{name}.gds", drawing))
        written.append((out / "lef" / f"{name}.lef", lef.write(drawing)))
    for path, content in written:
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, str):
            path.write_text(content)
        else:
            content.write_gds(path)
        print(f"wrote {path}")
    return 0


def mismatch(args: argparse.Namespace) -> int:
    from .analysis.bench_circuits import extracted_circuit, tree_circuit
    from .analysis.benchmark import BenchmarkError, recorded_chunk
    from .analysis.breakdown import run_breakdown
    from .analysis.circuit import CircuitError
    from .analysis.montecarlo import run_monte_carlo
    from .analysis.report import build_report, write_report
    from .pdk import Kit, KitError

    chunk_from = "--chunk"
    if args.chunk is None:
        chunk_from = str(args.benchmark)
        try:
            args.chunk = recorded_chunk(args.benchmark)
        except BenchmarkError as error:
            print(f"mismatch: {error}", file=sys.stderr)
            return 1
    kit = Kit.load()
    tree = BiasTree.load(args.sized)
    circuit = tree_circuit(tree)
    if args.extracted is not None:
        try:
            circuit = extracted_circuit(circuit, args.extracted, kit.resistors().xhigh_widths)
        except (CircuitError, KitError) as error:
            print(f"mismatch: {error}", file=sys.stderr)
            return 1
    jobs = args.jobs or len(os.sched_getaffinity(0))
    work = args.out / "runs"
    breakdown = run_breakdown(kit, circuit, temp=args.temp, folder=work / "breakdown", jobs=jobs)
    samples = run_monte_carlo(kit, circuit, samples=args.samples, seed=args.seed, temp=args.temp,
                              folder=work / "montecarlo", jobs=jobs, chunk=args.chunk, nominal=breakdown)
    command = f"aqueduct mismatch --samples {args.samples} --seed {args.seed} --chunk {args.chunk} --temp {args.temp:g}"
    run = {"sized": str(args.sized), "chunk_from": chunk_from}
    if args.extracted is not None:
        command += f" --extracted {args.extracted}"
        run["extracted"] = str(args.extracted)
    report = build_report(breakdown, samples, {"command": command, **run})
    for name, path in write_report(report, breakdown, samples, args.out).items():
        print(f"wrote {path}")
    for row in report["outputs"]:
        agreement = row["agreement"]
        print(f"{row['output']}: mean {row['mean_ua']:.4f} uA, sigma {row['sigma_pct']:.3f} % "
              f"({row['sigma_interval_pct'][0]:.3f} to {row['sigma_interval_pct'][1]:.3f}), "
              f"breakdown {row['breakdown_pct']:.3f} %, ratio {row['ratio']:.3f}, "
              f"sample by sample slope {agreement['slope']:.3f} residual {agreement['residual_ratio']:.3f}")
    if "pair" in report:
        pair = report["pair"]
        print(f"branch_dev_pct sigma: {pair['monte_carlo_pct']:.3f} % by Monte Carlo, "
              f"{pair['breakdown_pct']:.3f} % by the breakdown")
    if args.decide:
        missed = [row for row in report["outputs"] if not row["within_band"]]
        for row in missed:
            print(f"miss: {row['output']} Monte Carlo sigma {row['sigma_pct']:.3f} % against the breakdown's "
                  f"{row['breakdown_pct']:.3f} % (ratio {row['ratio']:.3f})")
        print(f"{len(report['outputs']) - len(missed)} of {len(report['outputs'])} outputs agree within 20 %")
        return 1 if missed else 0
    return 0


def make_tables(args: argparse.Namespace) -> int:
    from . import tables

    return tables.main(["--out", str(args.out)])


def passives(args: argparse.Namespace) -> int:
    import shlex

    from .analysis import passives as studies

    words = sys.argv[1:] if args.words is None else args.words
    line = " ".join(["aqueduct", *map(shlex.quote, words)])
    name = args.study if args.command == "study" else "crossings"
    return studies.command(name, args.out, args.jobs, args.netlists, args.bench, line)


def wiring(args: argparse.Namespace) -> int:
    from .analysis import wiring as study

    words = sys.argv[1:] if args.words is None else args.words
    return study.command(args.config, args.extracted, args.sized, args.out, args.markdown, args.jobs,
                         not args.no_rerun, words, args.table)


def extraction_report(args: argparse.Namespace) -> int:
    from .analysis import extraction_report as report

    return report.main(args.options)


def check(args: argparse.Namespace) -> int:
    from .layout import shields

    return shields.main([str(args.gds), "--cell", args.cell])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="aqueduct")
    commands = parser.add_subparsers(dest="command", required=True)

    sizer = commands.add_parser("size", help="size the mirror array and the bias tree")
    sizer.add_argument("--out", type=Path, default=Path("build/bias_tree.json"))
    sizer.add_argument("--tables", type=Path, default=Path("tables"))
    sizer.add_argument("--target", type=float, default=1.3, help="design target of sigma(dI/I) between two outputs, %%")
    sizer.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, one thread each")
    sizer.set_defaults(run=size)

    builder = commands.add_parser("build", help="write every block's netlist, and the GDS and LEF of each drawn block and device cell")
    builder.add_argument("--sized", type=Path, default=Path("build/bias_tree.json"))
    builder.add_argument("--out", type=Path, default=Path("build"))
    builder.set_defaults(run=build)

    matcher = commands.add_parser("mismatch", help="mismatch breakdown from .sens, proved by a chunked Monte Carlo")
    matcher.add_argument("--sized", type=Path, default=Path("build/bias_tree.json"))
    matcher.add_argument("--samples", type=int, default=40)
    matcher.add_argument("--seed", type=int, default=1)
    matcher.add_argument("--chunk", type=int, default=None,
                         help="copies of the block in one deck; by default the benchmark record's choice")
    matcher.add_argument("--benchmark", type=Path, default=Path("tables/benchmark.json"),
                         help="the benchmark record that chooses the chunk")
    matcher.add_argument("--temp", type=float, default=27.0)
    matcher.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, one thread each")
    matcher.add_argument("--extracted", type=Path, default=None,
                         help="an extracted bias_tree netlist, simulated in place of the schematic's cells")
    matcher.add_argument("--out", type=Path, default=Path("build/mismatch"))
    matcher.add_argument("--decide", action="store_true",
                         help="fail unless every output's Monte Carlo sigma is within 20 %% of the breakdown's")
    matcher.set_defaults(run=mismatch)

    tabler = commands.add_parser("tables", help="sweep the gm/ID tables in ngspice")
    tabler.add_argument("--out", type=Path, default=Path("tables"))
    tabler.set_defaults(run=make_tables)

    studier = commands.add_parser("study", help="studies outside sign-off, on the built netlists")
    studier.add_argument("study", choices=["resistor-tc"],
                         help="resistor-tc: the dc window with and without the card's res_xhigh_po TC")
    crosser = commands.add_parser("crossings", help="the dc bench at the resistor corners against every process")
    for command in (studier, crosser):
        command.add_argument("--out", type=Path, required=True)
        command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, one thread each")
        command.add_argument("--netlists", type=Path, default=Path("build/netlist"))
        command.add_argument("--bench", type=Path, default=Path("benches/schematic/headroom.sp"))
        command.set_defaults(run=passives)

    wirer = commands.add_parser("wiring", help="the core's line capacitances after extraction, and the bypass against them")
    source = wirer.add_mutually_exclusive_group(required=True)
    source.add_argument("--config", type=Path, help="sign-off configuration whose bias_core is extracted, from the project's root")
    source.add_argument("--extracted", type=Path, help="an extracted bias_core netlist, read in place of a fresh extraction")
    wirer.add_argument("--sized", type=Path, default=Path("build/bias_tree.json"))
    wirer.add_argument("--out", type=Path, default=Path("build/wiring"))
    wirer.add_argument("--markdown", type=Path, required=True, help="where the report's tables are written")
    wirer.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each, at most 4")
    wirer.add_argument("--table", type=Path, default=None,
                       help="where the wiring table for the sizer's bypass stage is written, e.g. tables/wiring.json")
    wirer.add_argument("--no-rerun", action="store_true",
                       help="judge the extracted core, but leave the bypass stage alone when it misses the target")
    wirer.set_defaults(run=wiring)

    # the report parses its own options (--run, --study, --help)
    reporter = commands.add_parser("extraction-report", add_help=False,
                                   help="every row on the schematic and after extraction, into doc/extraction_report.md")
    reporter.set_defaults(run=extraction_report)

    checker = commands.add_parser("check", help="the project's own layout checks on a built GDS")
    checker.add_argument("check", choices=["shields"], help="shields: every line's shields and plate, every guard ring")
    checker.add_argument("gds", type=Path)
    checker.add_argument("--cell", default="bias_tree")
    checker.set_defaults(run=check)

    args, rest = parser.parse_known_args(argv)
    if args.command != "extraction-report" and rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    args.options = rest
    args.words = argv
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
