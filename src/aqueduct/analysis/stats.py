import math
import numbers
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass

import numpy as np
from scipy.stats import chi2

DEFAULT_BINS = 20
DEFAULT_BAND = 0.2

# a ratio written on the edge (1.05 for a 5 % band) lands a few ulps outside it
# after the subtraction, so the edge is widened by far less than any real difference
EDGE_TOLERANCE = 1e-12


@dataclass(frozen=True)
class Summary:
    n: int
    mean: float
    sigma: float
    minimum: float
    maximum: float
    counts: tuple[int, ...]
    edges: tuple[float, ...]


@dataclass(frozen=True)
class Agreement:
    n: int
    slope: float
    correlation: float
    residual_ratio: float


def finite_array(values, what: str) -> np.ndarray:
    # the dtype is checked before conversion, because numpy would turn "1.5" into a number
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{what} are not numbers (dtype {array.dtype})")
    if array.ndim != 1:
        raise ValueError(f"{what} must be a flat sequence, got shape {array.shape}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} contain NaN or inf")
    return array


def finite_number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{what} is not a finite number: {value!r}")
    return float(value)


def rms(array: np.ndarray) -> float:
    return float(np.sqrt(np.mean(array**2)))


def summarize(values, bins: int | Sequence[float] = DEFAULT_BINS) -> Summary:
    array = finite_array(values, "values")
    if array.size < 2:
        raise ValueError(f"a summary needs at least 2 values, got {array.size}")

    counts, edges = np.histogram(array, bins=bins)
    if counts.sum() != array.size:
        raise ValueError(f"histogram holds {counts.sum()} of {array.size} values, bins miss the range")

    return Summary(
        n=int(array.size),
        mean=float(np.mean(array)),
        sigma=float(np.std(array, ddof=1)),
        minimum=float(np.min(array)),
        maximum=float(np.max(array)),
        counts=tuple(int(count) for count in counts),
        edges=tuple(float(edge) for edge in edges),
    )


def sigma_interval(sigma: float, n: int, confidence: float = 0.95) -> tuple[float, float]:
    sigma = finite_number(sigma, "sigma")
    if sigma <= 0:
        raise ValueError(f"sigma must be positive, got {sigma}")
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 2:
        raise ValueError(f"sample count must be an integer of at least 2, got {n!r}")
    confidence = finite_number(confidence, "confidence")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence must lie strictly between 0 and 1, got {confidence}")

    freedom = int(n) - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi2.ppf(tail, freedom))
    return low, high


def agreement(predicted, simulated) -> Agreement:
    predicted = finite_array(predicted, "predicted deviations")
    simulated = finite_array(simulated, "simulated deviations")
    if predicted.size != simulated.size:
        raise ValueError(f"{predicted.size} predicted against {simulated.size} simulated deviations")
    if predicted.size < 3:
        raise ValueError(f"agreement needs at least 3 samples, got {predicted.size}")
    if not np.any(simulated):
        raise ValueError("simulated deviations are all zero")

    # a constant input leaves the slope or the correlation undefined
    if not np.any(predicted):
        raise ValueError("predicted deviations are all zero")
    if np.ptp(predicted) == 0 or np.ptp(simulated) == 0:
        raise ValueError("predicted or simulated deviations do not vary")

    return Agreement(
        n=int(predicted.size),
        slope=float(np.dot(predicted, simulated) / np.dot(predicted, predicted)),
        correlation=float(np.corrcoef(predicted, simulated)[0, 1]),
        residual_ratio=rms(simulated - predicted) / rms(simulated),
    )


def sigma_ratio(mc_sigma: float, predicted_sigma: float) -> float:
    mc_sigma = finite_number(mc_sigma, "Monte Carlo sigma")
    predicted_sigma = finite_number(predicted_sigma, "predicted sigma")
    if mc_sigma <= 0 or predicted_sigma <= 0:
        raise ValueError(f"sigmas must be positive, got {mc_sigma} and {predicted_sigma}")
    return mc_sigma / predicted_sigma


def within_band(ratio: float, band: float = DEFAULT_BAND) -> bool:
    ratio = finite_number(ratio, "ratio")
    band = finite_number(band, "band")
    if band < 0:
        raise ValueError(f"band must not be negative, got {band}")
    return abs(ratio - 1) <= band + EDGE_TOLERANCE


def modelled(values: Iterable[float | None], what: str) -> list[float]:
    # None marks a contributor the kit does not model, which is left out rather than read as zero
    numbers_found = [finite_number(value, what) for value in values if value is not None]
    if not numbers_found:
        raise ValueError(f"no modelled {what}")
    return numbers_found


def largest(contributions: Mapping[str, float | None]) -> str:
    if not isinstance(contributions, Mapping):
        raise ValueError(f"contributions must map names to values, got {type(contributions).__name__}")
    modelled(contributions.values(), "contribution")
    named = [(name, abs(value)) for name, value in contributions.items() if value is not None]
    return max(named, key=lambda item: item[1])[0]
