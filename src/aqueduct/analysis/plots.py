import math
from collections.abc import Mapping, Sequence
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from scipy.stats import norm

from .stats import Summary, finite_number, summarize

DPI = 120
GRID_COLUMNS = 3
CURVE_POINTS = 200
NOT_MODELLED = "not modelled"


def ranked(rows: Sequence[tuple[str, float | None]]) -> list[tuple[str, float | None, float | None]]:
    """Rows as (name, magnitude, cumulative root sum square), largest first, unmodelled rows last."""
    if not rows:
        raise ValueError("no rows to rank")
    for row in rows:
        if len(row) != 2 or not isinstance(row[0], str):
            raise ValueError(f"a row must be (name, value or None), got {row!r}")
        if row[1] is not None:
            finite_number(row[1], f"value of {row[0]}")

    known = sorted(((name, abs(float(value))) for name, value in rows if value is not None), key=lambda item: -item[1])
    result = []
    total = 0.0
    for name, magnitude in known:
        total += magnitude**2
        result.append((name, magnitude, math.sqrt(total)))
    result += [(name, None, None) for name, value in rows if value is None]
    return result


def pareto(path, title: str, rows: Sequence[tuple[str, float | None]]) -> Path:
    table = ranked(rows)
    positions = np.arange(len(table))
    known = [(position, row) for position, row in zip(positions, table) if row[1] is not None]
    span = max((row[2] for _, row in known), default=1.0) * 1.1

    figure, axes = plt.subplots(figsize=(7, 1.2 + 0.35 * len(table)))
    if known:
        axes.barh([position for position, _ in known], [row[1] for _, row in known], color="tab:blue", label="contribution")
        axes.plot([row[2] for _, row in known], [position for position, _ in known], "o-", color="tab:red", label="cumulative RSS")

    # an unmodelled row is drawn as an empty hatched band across the axis, so it can't be read as zero
    for position, row in zip(positions, table):
        if row[1] is None:
            axes.barh(position, span, fill=False, hatch="//", edgecolor="0.6", linewidth=0)
            axes.text(span * 0.02, position, NOT_MODELLED, va="center", fontsize=8, color="0.3")

    axes.set_yticks(positions, [row[0] for row in table])
    axes.invert_yaxis()
    axes.set_xlim(0, span)
    axes.set_xlabel("contribution")
    axes.set_title(title)
    if known:
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    return save(figure, path)


def histograms(path, title: str, samples: Mapping[str, Sequence[float]], predicted_sigma: Mapping[str, float] | None = None) -> Path:
    if not samples:
        raise ValueError("no samples to plot")
    predicted_sigma = dict(predicted_sigma or {})
    unknown = sorted(set(predicted_sigma) - set(samples))
    if unknown:
        raise ValueError(f"predicted sigma given for outputs without samples: {', '.join(unknown)}")
    for name, sigma in predicted_sigma.items():
        if finite_number(sigma, f"predicted sigma of {name}") <= 0:
            raise ValueError(f"predicted sigma of {name} must be positive, got {sigma}")
    summaries = {name: summarize(values) for name, values in samples.items()}

    columns = min(GRID_COLUMNS, len(samples))
    lines = math.ceil(len(samples) / columns)
    figure, grid = plt.subplots(lines, columns, figsize=(3.2 * columns, 2.6 * lines), squeeze=False)
    for axes, (name, summary) in zip(grid.flat, summaries.items()):
        histogram(axes, name, summary, predicted_sigma.get(name))
    for axes in grid.flat[len(samples):]:
        axes.set_axis_off()

    figure.suptitle(title)
    return save(figure, path)


def histogram(axes, name: str, summary: Summary, sigma: float | None) -> None:
    edges = np.array(summary.edges)
    axes.stairs(summary.counts, edges, fill=True, color="tab:blue", alpha=0.6)
    axes.axvline(summary.mean, color="black", linewidth=1, label="mean")

    # the curve is scaled to counts per bin so it sits on the bars
    if sigma is not None:
        low = min(edges[0], summary.mean - 4 * sigma)
        high = max(edges[-1], summary.mean + 4 * sigma)
        grid = np.linspace(low, high, CURVE_POINTS)
        width = edges[1] - edges[0]
        axes.plot(grid, summary.n * width * norm.pdf(grid, summary.mean, sigma), color="tab:red", label="predicted")

    axes.set_title(f"{name} (n={summary.n}, sigma={summary.sigma:.3g})", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6)


def save(figure, path) -> Path:
    path = Path(path)
    try:
        figure.tight_layout()
        figure.savefig(path, dpi=DPI, format="png")
    finally:
        plt.close(figure)
    return path
