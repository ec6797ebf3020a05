import json
from pathlib import Path

import numpy as np

from . import plots, stats
from .breakdown import Breakdown
from .circuit import Device
from .montecarlo import MonteCarlo

# the sample-by-sample check of CI: the breakdown's prediction on each
# sample's own draws must follow the simulated deviation this closely
SLOPE_BAND = 0.1
RESIDUAL_MAX = 0.2
SIGMA_BAND = 0.2
SHOWN = 20


def _label(breakdown: Breakdown, index: int) -> str:
    return breakdown.devices[index].path


def contribution_rows(breakdown: Breakdown, parts: np.ndarray) -> list[dict]:
    """One row a device, largest first; a device the kit does not model comes last with no share."""
    rows = []
    per_unit = breakdown.per_unit()
    for index, device in enumerate(breakdown.devices):
        modelled = bool(breakdown.modelled[index])
        rows.append({
            "device": device.path,
            "kind": device.kind,
            "w_um": device.w,
            "l_um": device.l,
            "sigma": float(breakdown.sigma[index]) if modelled else None,
            "sensitivity_a_per_v": float(breakdown.sensitivity[0, index]),
            "scale": None if np.isnan(breakdown.scale[index]) else float(breakdown.scale[index]),
            "share_pct": float(parts[index]) if modelled else None,
            "nets": list(device.nets),
            "pct_per_unit": float(per_unit[0, index]),
        })
    modelled_rows = sorted((row for row in rows if row["share_pct"] is not None), key=lambda row: -abs(row["share_pct"]))
    return modelled_rows + [row for row in rows if row["share_pct"] is None]


def _group_key(device: Device) -> tuple:
    if device.is_resistor:
        return (device.path,)
    drain, gate, source, bulk = device.nets
    return (device.kind, device.l, gate, frozenset((drain, source)), bulk)


def group_rows(breakdown: Breakdown, parts: np.ndarray) -> list[dict]:
    """Transistors of one kind and length on the same nets taken together, largest first.

    Each finger of a drawn device takes its own draw, so the fingers' shares
    add in root-sum-square.
    """
    groups: dict[tuple, list[int]] = {}
    for index, device in enumerate(breakdown.devices):
        if breakdown.modelled[index]:
            groups.setdefault(_group_key(device), []).append(index)
    rows = []
    for members in groups.values():
        first = breakdown.devices[members[0]]
        rows.append({
            "devices": [breakdown.devices[index].path for index in members],
            "kind": first.kind,
            "w_um": float(sum(breakdown.devices[index].w for index in members)),
            "l_um": first.l,
            "nets": list(first.nets),
            "share_pct": float(np.sqrt(sum(parts[index] ** 2 for index in members))),
        })
    return sorted(rows, key=lambda row: -row["share_pct"])


def output_rows(breakdown: Breakdown, monte_carlo: MonteCarlo) -> list[dict]:
    predicted = breakdown.total_pct()
    deviation = monte_carlo.currents - breakdown.currents[None, :]
    linear = breakdown.predict(monte_carlo.draws) if monte_carlo.draws is not None else None
    rows = []
    for index, output in enumerate(breakdown.outputs):
        summary = stats.summarize(monte_carlo.currents[:, index] * 1e6)
        sigma_pct = 100.0 * summary.sigma / (breakdown.currents[index] * 1e6)
        low, high = stats.sigma_interval(sigma_pct, summary.n)
        ratio = stats.sigma_ratio(sigma_pct, float(predicted[index]))
        row = {
            "output": output,
            "nominal_ua": float(breakdown.currents[index] * 1e6),
            "mean_ua": summary.mean,
            "rms_ua": summary.sigma,
            "minimum_ua": summary.minimum,
            "maximum_ua": summary.maximum,
            "sigma_pct": sigma_pct,
            "sigma_interval_pct": [low, high],
            "breakdown_pct": float(predicted[index]),
            "ratio": ratio,
            "within_band": stats.within_band(ratio, SIGMA_BAND),
            "histogram": {"counts": list(summary.counts), "edges_ua": list(summary.edges)},
        }
        if linear is not None:
            agreement = stats.agreement(linear[:, index], deviation[:, index])
            row["agreement"] = {
                "slope": agreement.slope,
                "correlation": agreement.correlation,
                "residual_ratio": agreement.residual_ratio,
                "tracks": abs(agreement.slope - 1.0) <= SLOPE_BAND and agreement.residual_ratio <= RESIDUAL_MAX,
            }
        rows.append(row)
    return rows


def pair_row(breakdown: Breakdown, monte_carlo: MonteCarlo) -> dict:
    first, second = monte_carlo.currents[:, 0], monte_carlo.currents[:, 1]
    deviation = 100.0 * (first - second) / ((first + second) / 2.0)
    summary = stats.summarize(deviation)
    return {
        "figure": "branch_dev_pct",
        "outputs": list(breakdown.outputs[:2]),
        "breakdown_pct": breakdown.pair_pct(0, 1),
        "monte_carlo_pct": summary.sigma,
        "sigma_interval_pct": list(stats.sigma_interval(summary.sigma, summary.n)),
    }


def build_report(breakdown: Breakdown, monte_carlo: MonteCarlo, run: dict) -> dict:
    if monte_carlo.outputs != breakdown.outputs:
        raise ValueError("the Monte Carlo and the breakdown do not share their outputs")
    relative = breakdown.relative()
    report = {
        "run": run,
        "circuit": breakdown.circuit,
        "temp_c": breakdown.temp,
        "samples": monte_carlo.samples,
        "seed": monte_carlo.seed,
        "chunk": monte_carlo.chunk,
        "chunk_seeds": monte_carlo.seeds,
        "guided_chunks": monte_carlo.guided,
        "outputs": output_rows(breakdown, monte_carlo),
        "common_pct": breakdown.common_pct(),
        "branch_pct": [float(value) for value in breakdown.branch_pct()],
        "largest_common": stats.largest({_label(breakdown, index): float(value)
                                         for index, value in enumerate(breakdown.common_parts())}),
        "devices": contribution_rows(breakdown, relative[0]),
        "common": contribution_rows(breakdown, breakdown.common_parts()),
        "common_groups": group_rows(breakdown, breakdown.common_parts()),
        "branch": contribution_rows(breakdown, breakdown.branch_parts()[0]),
        "not_modelled": [
            {"device": device.path, "kind": device.kind, "pct_per_unit": float(breakdown.per_unit()[0, index])}
            for index, device in enumerate(breakdown.devices) if not breakdown.modelled[index]
        ],
        "off": [device.path for index, device in enumerate(breakdown.devices) if np.isnan(breakdown.scale[index])],
    }
    if len(breakdown.outputs) > 1:
        report["pair"] = pair_row(breakdown, monte_carlo)
    return report


def _table(headers: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def _share(value: float | None) -> str:
    return "not modelled by the kit" if value is None else f"{value:+.3f}"


def _guided(report: dict) -> str:
    if not report["guided_chunks"]:
        return "Every chunk settled at a physical operating point on its first run."
    chunks = report["guided_chunks"]
    named = f"Chunk {chunks[0]}" if len(chunks) == 1 else "Chunks " + ", ".join(str(index) for index in chunks)
    return (f"{named} held a copy at a false operating point (a node outside the rails) and ran again with the "
            "nominal operating point as node sets.")


def _members(devices: list[str]) -> str:
    return devices[0] if len(devices) == 1 else f"{devices[0]} and {len(devices) - 1} more"


def markdown(report: dict) -> str:
    run = report["run"]
    lines = [
        f"# Mismatch of {report['circuit']} at {report['temp_c']:g} C",
        "",
        f"Made by `{run['command']}` ({report['samples']} samples, seed {report['seed']}, "
        f"chunks of {report['chunk']}).",
        "",
        _guided(report),
        "",
        "## Outputs",
        "",
    ]
    rows = []
    for row in report["outputs"]:
        agreement = row.get("agreement")
        rows.append([
            row["output"], f"{row['nominal_ua']:.4f}", f"{row['mean_ua']:.4f}", f"{row['rms_ua'] * 1e3:.2f}",
            f"{row['sigma_pct']:.3f}", f"{row['sigma_interval_pct'][0]:.3f} to {row['sigma_interval_pct'][1]:.3f}",
            f"{row['breakdown_pct']:.3f}", f"{row['ratio']:.3f}",
            "-" if agreement is None else f"{agreement['slope']:.3f}",
            "-" if agreement is None else f"{agreement['residual_ratio']:.3f}",
        ])
    lines += _table(["output", "nominal uA", "mean uA", "rms nA", "sigma %", "95 % interval %", "breakdown %",
                     "ratio", "slope", "residual"], rows)
    lines += ["", "Histogram counts (uA bins):", ""]
    for row in report["outputs"]:
        edges = row["histogram"]["edges_ua"]
        lines.append(f"- {row['output']}: {edges[0]:.4f} to {edges[-1]:.4f} uA, counts "
                     + " ".join(str(count) for count in row["histogram"]["counts"]))
    if "pair" in report:
        pair = report["pair"]
        lines += ["", f"Branch deviation of {pair['outputs'][0]} from {pair['outputs'][1]} (the match bench's figure): "
                  f"{pair['monte_carlo_pct']:.3f} % by Monte Carlo "
                  f"({pair['sigma_interval_pct'][0]:.3f} to {pair['sigma_interval_pct'][1]:.3f} %), "
                  f"{pair['breakdown_pct']:.3f} % by the breakdown."]
    lines += ["", "## Breakdown", "",
              f"Common to all outputs: {report['common_pct']:.3f} %, largest share {report['largest_common']}. "
              f"Branch to branch: {max(report['branch_pct']):.3f} % at most.", ""]
    for title, key in (("Common part", "common"), ("Branch part of the first output", "branch")):
        lines += [f"### {title}", ""]
        shown = [row for row in report[key] if row["share_pct"] is not None][:SHOWN]
        shown += [row for row in report[key] if row["share_pct"] is None]
        rows = [[row["device"], row["kind"], f"{row['w_um']:g}/{row['l_um']:g}", _share(row["share_pct"])]
                for row in shown]
        lines += _table(["device", "kind", "W/L um", "share %"], rows) + [""]
    lines += ["### Common part by device on the same nets", "",
              "Transistors of one kind and length on the same gate, bulk and pair of drain and source nets are "
              "taken together, their shares in root-sum-square.", ""]
    rows = [[_members(row["devices"]), row["kind"], f"{row['w_um']:g}/{row['l_um']:g}", " ".join(row["nets"]),
             f"{row['share_pct']:.3f}"] for row in report["common_groups"][:SHOWN]]
    lines += _table(["devices", "kind", "W/L um", "nets", "share %"], rows) + [""]
    lines += ["### Not modelled by the kit", "",
              "The kit gives res_generic_nd no mismatch, so these trims have a sensitivity and no share.", ""]
    rows = [[row["device"], f"{row['pct_per_unit'] / 100:.4f}"] for row in report["not_modelled"]]
    lines += _table(["device", "% of the output per % of its value"], rows)
    if report["off"]:
        lines += ["", "Held off at this bias, so without a share: " + ", ".join(report["off"]) + "."]
    return "\n".join(lines) + "\n"


def _pareto_rows(rows: list[dict]) -> list[tuple[str, float | None]]:
    """The largest shares and every device the kit does not model."""
    shown = [row for row in rows if row["share_pct"] is not None][:SHOWN]
    shown += [row for row in rows if row["share_pct"] is None]
    return [(row["device"], None if row["share_pct"] is None else abs(row["share_pct"])) for row in shown]


def write_report(report: dict, breakdown: Breakdown, monte_carlo: MonteCarlo, folder: Path) -> dict[str, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"json": folder / "report.json", "markdown": folder / "report.md"}
    paths["json"].write_text(json.dumps(report, indent=2) + "\n")
    paths["markdown"].write_text(markdown(report))
    paths["common"] = plots.pareto(folder / "pareto_common.png", "common part, % of each output",
                                   _pareto_rows(report["common"]))
    paths["branch"] = plots.pareto(folder / "pareto_branch.png", "branch part of the first output, %",
                                   _pareto_rows(report["branch"]))
    samples = {output: monte_carlo.currents[:, index] * 1e6 for index, output in enumerate(monte_carlo.outputs)}
    sigma = {output: float(breakdown.total_pct()[index] * breakdown.currents[index] * 1e4)
             for index, output in enumerate(breakdown.outputs)}
    paths["histograms"] = plots.histograms(folder / "histograms.png", f"output currents, uA, {report['samples']} samples",
                                           samples, sigma)
    return paths
