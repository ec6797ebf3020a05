import argparse
import math
import sys
from datetime import datetime
from pathlib import Path

from .extraction_reading import (AGREE, BUDGET_FF, COMMAND, CONFIG, EXTRACTED_REPORT, NETLIST, SCHEMATIC_REPORT,
                                 SIZED, SUPPLY_ROWS, Load, Reference, ReportError, Row, column, core_rails, load_report,
                                 load_tree, output_loads, read_couplings, spec_rows)
from .extraction_runs import RUNS, SCHEMATIC_CONFIG, STARTED, load_runs, run_both
from .extraction_study import GROUPS, MOST_JOBS, STUDY, deviation, load_study, study
from .wiring import WiringError

DOCUMENT = Path("doc", "extraction_report.md")


# document

def _table(headers: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _figure(value: float) -> str:
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:,.0f}"


def _run_line(label: str, run: dict, report: dict) -> str:
    state = "with uncommitted changes" if run["dirty"] else "clean"
    started = datetime.strptime(run["started"], STARTED)
    words = [f"{label}: `{run['command']}` at commit {run['commit']} ({state}), started at "
             f"{started:%H:%M} UTC on {started:%Y-%m-%d}, {run['seconds']:.0f} s"
             + (f" on cores {run['cpus']}." if run.get("cpus") else ".")]
    words.append(f"It ends SIGNOFF {run['verdict']} (exit {run['exit']}). {_checks(report)}")
    if unjudged(report):
        words.append("Every row that gates fails there as not yet judged after extraction.")
    words.append(f"Report `{run['report']}` (sha256 {run['sha256'][:12]}).")
    return " ".join(words)


def _checks(report: dict) -> str:
    named: dict[str, list[str]] = {}
    for name, check in report["checks"].items():
        named.setdefault(str(check.get("status")), []).append(name)
    verbs = {"pass": "passed", "fail": "failed", "n/a": "had nothing to judge"}
    return " ".join(("Check " if len(names) == 1 else "Checks ") + _joined(names) + " "
                    + verbs.get(status, f"ended {status}") + "." for status, names in named.items())


def _joined(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def unjudged(report: dict) -> bool:
    """Whether every failing spec item fails only because the block has no layout."""
    failed = [item for item in report["checks"]["spec"]["items"] if item.get("status") != "pass"]
    return bool(failed) and all("has no layout yet" in item.get("text", "") for item in failed)


# the groups that part the wiring between them
SINGLE = {"outputs": "the output lines", "iref": "IREF", "ncas": "NCAS", "rest": "the rest"}


def reading(point: dict) -> list[str]:
    """What the table says about each frequency, in sentences."""
    figures = point["figures"]
    sentences = []
    for name, label in (("sens_1mhz_pct_per_v", "1 MHz"), ("sens_10mhz_pct_per_v", "10 MHz")):
        schematic, extracted = figures["schematic"][name], figures["extracted"][name]
        bare = figures["without_all"][name]
        change = {group: figures[f"without_{group}"][name] - extracted
                  for group in list(SINGLE) + ["outputs_vss", "outputs_vdd"]}
        largest = min(SINGLE, key=lambda group: (change[group], group))
        others = [f"{SINGLE[group]} by {change[group]:+.2f}" for group in SINGLE if group != largest]
        sentences += [
            f"At {label} the figure rises from {schematic:.2f} %/V on the schematic to {extracted:.2f} %/V after "
            f"extraction, and reads {bare:.2f} %/V with every wiring capacitor removed. The wiring thus adds "
            f"{extracted - bare:.2f} %/V, and the drawn devices without wiring {bare - schematic:.2f} %/V over the "
            "schematic.",
            f"Removing {SINGLE[largest]} changes it most ({change[largest]:+.2f} %/V), and removing "
            + ", ".join(others[:-1]) + f" and {others[-1]} %/V.",
            f"The output lines' capacitors to VSS-referenced nets change it by {change['outputs_vss']:+.2f} %/V and "
            f"those to VDD-referenced nets by {change['outputs_vdd']:+.2f} %/V.",
        ]
    sentences.append(f"The rest includes {point['vdd_to_vss_ff']:.1f} fF from VDD to VSS, which lies across the "
                     "bench's supply source and carries none of the output's ripple.")
    return [" ".join(sentences)]


def row_summary(rows: list[Row], schematic: dict, extracted: dict) -> str:
    binding = [row for row in rows if not row.stretch]
    missed = [row.name for row in binding if extracted[row.name].verdict != "met"]
    words = [f"After extraction {len(binding) - len(missed)} of the {len(binding)} rows that gate (binding and the "
             "project's own) are met"
             + (f", and {', '.join(missed)} missed." if missed else ".")]
    changed = [row.name for row in rows
               if schematic[row.name] is not None and schematic[row.name].verdict != extracted[row.name].verdict]
    if changed:
        words.append(f"The verdict differs from the schematic's for {', '.join(changed)}.")
    ratios = {row.name: extracted[row.name].value / schematic[row.name].value for row in rows
              if schematic[row.name] is not None and schematic[row.name].value}
    moved = max(ratios, key=lambda name: (abs(math.log(abs(ratios[name]))) if ratios[name] else math.inf, name))
    words.append(f"The row that moves most is {moved}, by a factor of {ratios[moved]:.2f}.")
    return " ".join(words)


def markdown(rows: list[Row], schematic: dict, extracted: dict, loads: dict[str, Load], study_record: dict,
             runs: dict, reports: dict[str, dict], netlist: Path) -> str:
    lines = [
        f"<!-- generated by `{COMMAND}` from the sign-off runs and the extracted netlist under build/; "
        "edit the generator, not this file -->",
        "# bias_tree after extraction",
        "",
        "The bias tree is drawn with the core on top and the mirror array in a band under it. IREF and NCAS run "
        "from the core to the array in a VSS pour on met3 over a VSS plate, and each output runs on met2 between "
        "VDD shields over a VDD plate on met1 to its pin on the bottom edge. Sign-off extracts the whole block "
        f"flat (`{netlist}`) and judges every row on it. This document sets those figures beside the "
        "same rows on the schematic.",
        "",
        "## Runs",
        "",
        "- " + _run_line("Extracted", runs["extracted"], reports["extracted"]),
        "- " + _run_line("Schematic", runs["schematic"], reports["schematic"]),
        "",
        f"Both runs are made from the project's root by `{COMMAND} --run`, in the order given, and recorded in "
        f"`{RUNS}`. The schematic run uses a copy of `signoff/bias_tree.toml` in which the `bias_tree` cell has "
        "`layout = \"\"` and `lef = []`, so sign-off judges the schematic in its items ROW/schematic. Its "
        "includes and paths are those of the project.",
        "",
        "## Specification rows",
        "",
    ]
    table = []
    for row in rows:
        drawn, before = extracted[row.name], schematic[row.name]
        kind = "stretch" if row.stretch else ("project's own" if row.own else "binding")
        table.append([
            row.name, kind, f"{row.limit} {row.unit}",
            "no layout" if before is None else f"{_figure(before.value)} ({before.verdict})",
            "" if before is None else before.where.text,
            f"{_figure(drawn.value)} ({drawn.verdict})", drawn.where.text,
        ])
    lines += _table(["row", "kind", "limit", "schematic", "where", "extracted", "where"], table)
    lines += ["", "The worst figure of each row is given with the point where it falls (corner, temperature, "
              "supply, or the sample for the mismatch rows). A stretch row gates nothing. "
              + row_summary(rows, schematic, extracted), ""]

    lines += ["## Output capacitance", "",
              "Each output's wiring capacitance is summed from the C lines of the extracted netlist. VDD, the "
              "outputs themselves and the core nets that follow VDD (`references` of the core's drawing) are "
              "VDD-referenced, because every output is loaded by a pfet from VDD. Every other net is "
              f"VSS-referenced, and that part is held against the architecture's budget of {BUDGET_FF:g} fF. "
              "Magic leaves the array's inner nodes and the core's resistor pieces unnamed (net_X_Y), and they "
              "are counted as VSS-referenced.", ""]
    table = []
    for load in loads.values():
        largest = ", ".join(f"{net} {value:.3f}" for net, value in load.largest)
        verdict = "within" if load.within else "over"
        table.append([load.output, f"{load.vss_ff:.3f}", verdict, largest, f"{load.vdd_ff:.3f}"])
    heaviest = max(loads.values(), key=lambda load: (load.vss_ff, load.output))
    over = [load.output for load in loads.values() if not load.within]
    lines += [f"{heaviest.output} carries the most, {heaviest.vss_ff:.3f} fF to VSS-referenced nets, and "
              + (f"{', '.join(over)} exceed the budget." if over else "every output stays within the budget."), ""]
    lines += _table(["output", "to VSS-referenced nets (fF)", f"budget {BUDGET_FF:g} fF",
                     "largest to VSS-referenced nets (fF)", "to VDD-referenced nets (fF)"], table)

    lines += ["", "## Supply figure by wiring group", "",
              "At the extracted run's worst points the supply bench was run again from copies of sign-off's own "
              "decks, with the capacitors of one group taken out of the extracted block at a time. A capacitor "
              "between two groups' nets leaves with either. The decks run unchanged must give sign-off's "
              f"figures back, and they did to within {deviation(study_record):.2g} %.", ""]
    for folder, point in study_record["points"].items():
        figures = point["figures"]
        worst = " and ".join(f"`{row}`" for row in point["worst_of"])
        lines += [f"At {point['where']}, the worst point of {worst}:", ""]
        table = [["schematic", "", "", f"{figures['schematic']['sens_1mhz_pct_per_v']:.2f}",
                  f"{figures['schematic']['sens_10mhz_pct_per_v']:.2f}"],
                 ["extracted", "", "", f"{figures['extracted']['sens_1mhz_pct_per_v']:.2f}",
                  f"{figures['extracted']['sens_10mhz_pct_per_v']:.2f}"]]
        for group, words in GROUPS.items():
            removed = point["removed"][group]
            variant = figures[f"without_{group}"]
            table.append([f"extracted without {words}", str(removed["capacitors"]), f"{removed['ff']:.1f}",
                          f"{variant['sens_1mhz_pct_per_v']:.2f}", f"{variant['sens_10mhz_pct_per_v']:.2f}"])
        lines += _table(["netlist", "capacitors removed", "removed (fF)", "1 MHz (%/V)", "10 MHz (%/V)"], table)
        lines += ["", *reading(point), ""]
    made = study_record["made"]
    state = "with uncommitted changes" if made["dirty"] else "clean"
    lines += [f"The study ran as `{made['command']}` at commit {made['commit']} ({state}), "
              f"{study_record['ngspice_runs']} ngspice runs on one thread each.", ""]
    return "\n".join(lines)


def generate(config: Path, schematic_path: Path, extracted_path: Path, netlist_path: Path, sized: Path,
             study_folder: Path, runs_path: Path) -> str:
    runs = load_runs(runs_path, {"extracted": extracted_path, "schematic": schematic_path})
    reports = {"schematic": load_report(schematic_path), "extracted": load_report(extracted_path)}
    rows = spec_rows(config)
    schematic = column(reports["schematic"], rows, True, schematic_path)
    extracted = column(reports["extracted"], rows, False, extracted_path)
    couplings, nets = read_couplings(netlist_path)
    reference = Reference(core_rails(load_tree(sized)), nets)
    loads = output_loads(couplings, reference)
    record = load_study(study_folder)
    # a study made on an earlier extracted run is stale
    for point in record["points"].values():
        for row in point["worst_of"]:
            signed = point["signed"]["extracted"][SUPPLY_ROWS[row]]
            if abs(signed - extracted[row].value) > AGREE * abs(extracted[row].value):
                raise ReportError(f"the study's extracted {row} at {point['where']} is {signed}, where "
                                  f"{extracted_path} now gives {extracted[row].value}; run {COMMAND} --study")
    return markdown(rows, schematic, extracted, loads, record, runs, reports, netlist_path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="every row on the schematic and after extraction")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC_REPORT)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED_REPORT)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--sized", type=Path, default=SIZED)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--folder", type=Path, default=STUDY)
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    parser.add_argument("--schematic-config", type=Path, default=SCHEMATIC_CONFIG)
    parser.add_argument("--run", action="store_true", help="make both sign-off runs first")
    parser.add_argument("--study", action="store_true", help="run the wiring-group decks first")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    words = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(words)

    try:
        if not 1 <= args.jobs <= MOST_JOBS:
            raise ReportError(f"{args.jobs} jobs; use 1 to {MOST_JOBS}")
        if args.run:
            run_both(args.config, args.schematic_config, args.runs)
        if args.study:
            study(args.config, args.schematic, args.extracted, args.sized, args.folder, args.jobs, words)
        text = generate(args.config, args.schematic, args.extracted, args.netlist, args.sized, args.folder,
                        args.runs)
    except (ReportError, WiringError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"extraction-report: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
