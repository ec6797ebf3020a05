import math

import numpy as np
import pytest
from scipy.stats import chi2

from aqueduct.analysis.plots import NOT_MODELLED, histograms, pareto, ranked
from aqueduct.analysis.stats import (
    agreement,
    largest,
    sigma_interval,
    sigma_ratio,
    summarize,
    within_band,
)

HAND = [1.0, 2.0, 4.0, 7.0]
DEVIATIONS = np.array([0.3, -1.2, 0.8, 2.0, -0.5])
SEED = 1
PNG_MAGIC = b"\x89PNG"


# summary

def test_summary_of_hand_case():
    summary = summarize(HAND, bins=3)
    assert summary.n == 4
    assert summary.mean == pytest.approx(3.5)
    assert summary.sigma == pytest.approx(math.sqrt(7.0))
    assert summary.mean == pytest.approx(np.mean(HAND))
    assert summary.sigma == pytest.approx(np.std(HAND, ddof=1))
    assert (summary.minimum, summary.maximum) == (1.0, 7.0)
    assert summary.counts == (2, 1, 1)
    assert summary.edges == pytest.approx((1.0, 3.0, 5.0, 7.0))


def test_summary_extremes_in_either_order():
    forward = summarize([5.0, -2.0, 3.0])
    backward = summarize([3.0, -2.0, 5.0][::-1])
    assert (forward.minimum, forward.maximum) == (backward.minimum, backward.maximum) == (-2.0, 5.0)


def test_summary_counts_sum_to_n():
    values = np.random.default_rng(SEED).normal(0.0, 1.0, 1000)
    summary = summarize(values)
    assert sum(summary.counts) == summary.n == 1000
    assert len(summary.edges) == len(summary.counts) + 1


def test_summary_takes_two_values():
    assert summarize([1.0, 3.0]).sigma == pytest.approx(math.sqrt(2.0))


@pytest.mark.parametrize(
    "values",
    [[], [1.0], [1.0, float("nan"), 2.0], [1.0, float("inf"), 2.0], ["1.5", "2.5"], [1.0, None, 2.0], [[1.0, 2.0], [3.0, 4.0]]],
)
def test_summary_rejects(values):
    with pytest.raises(ValueError):
        summarize(values)


def test_summary_rejects_bins_that_miss_values():
    with pytest.raises(ValueError):
        summarize(HAND, bins=[0.0, 2.0, 5.0])


# sigma interval

def test_sigma_interval_against_chi_square():
    low, high = sigma_interval(2.0, 11, 0.95)
    assert low == pytest.approx(2.0 * math.sqrt(10 / chi2.ppf(0.975, 10)), rel=1e-12)
    assert high == pytest.approx(2.0 * math.sqrt(10 / chi2.ppf(0.025, 10)), rel=1e-12)

    # table values of chi-square with 10 degrees of freedom are 20.483 and 3.247
    assert low == pytest.approx(2.0 * math.sqrt(10 / 20.483), rel=1e-4)
    assert high == pytest.approx(2.0 * math.sqrt(10 / 3.247), rel=1e-4)


def test_sigma_interval_widens_as_n_falls():
    widths = [high - low for low, high in (sigma_interval(1.0, n) for n in (1000, 100, 10, 3, 2))]
    assert widths == sorted(widths)
    assert len(set(widths)) == len(widths)


def test_sigma_interval_limits():
    assert sigma_interval(1.0, 2)[0] > 0
    assert sigma_interval(1.0, 10, 0.999)[1] > sigma_interval(1.0, 10, 0.001)[1]


@pytest.mark.parametrize(
    "sigma, n, confidence",
    [
        (1.0, 1, 0.95),
        (1.0, 2.5, 0.95),
        (0.0, 10, 0.95),
        (-1.0, 10, 0.95),
        (float("nan"), 10, 0.95),
        (float("inf"), 10, 0.95),
        (1.0, 10, 0.0),
        (1.0, 10, 1.0),
        (1.0, 10, 1.5),
        (1.0, 10, float("nan")),
        ("1.0", 10, 0.95),
    ],
)
def test_sigma_interval_rejects(sigma, n, confidence):
    with pytest.raises(ValueError):
        sigma_interval(sigma, n, confidence)


# agreement

def test_agreement_of_exact_prediction():
    result = agreement(DEVIATIONS, DEVIATIONS)
    assert result.n == 5
    assert result.slope == pytest.approx(1.0)
    assert result.correlation == pytest.approx(1.0)
    assert result.residual_ratio == pytest.approx(0.0, abs=1e-15)


def test_agreement_detects_factor_of_two():
    result = agreement(2 * DEVIATIONS, DEVIATIONS)
    assert result.slope == pytest.approx(0.5)
    assert result.residual_ratio == pytest.approx(1.0)
    assert not within_band(result.slope)


def test_agreement_detects_swapped_sign():
    result = agreement(-DEVIATIONS, DEVIATIONS)
    assert result.slope == pytest.approx(-1.0)
    assert result.correlation == pytest.approx(-1.0)
    assert result.residual_ratio == pytest.approx(2.0)


def test_agreement_takes_three_samples():
    assert agreement([1.0, -1.0, 2.0], [1.0, -1.0, 2.0]).slope == pytest.approx(1.0)


@pytest.mark.parametrize(
    "predicted, simulated",
    [
        ([1.0, 2.0, 3.0], [1.0, 2.0]),
        ([1.0, 2.0], [1.0, 2.0]),
        ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]),
        ([1.0, 2.0, 3.0], [1.0, 2.0, float("nan")]),
        ([1.0, 2.0, 3.0], [0.0, 0.0, 0.0]),
        ([0.0, 0.0, 0.0], [1.0, 2.0, 3.0]),
        ([1.0, 2.0, 3.0], [2.0, 2.0, 2.0]),
        (["a", "b", "c"], [1.0, 2.0, 3.0]),
    ],
)
def test_agreement_rejects(predicted, simulated):
    with pytest.raises(ValueError):
        agreement(predicted, simulated)


# ratio and band

def test_sigma_ratio():
    assert sigma_ratio(1.1e-3, 1.0e-3) == pytest.approx(1.1)


@pytest.mark.parametrize("mc_sigma, predicted_sigma", [(1.0, 0.0), (0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, None)])
def test_sigma_ratio_rejects(mc_sigma, predicted_sigma):
    with pytest.raises(ValueError):
        sigma_ratio(mc_sigma, predicted_sigma)


@pytest.mark.parametrize("ratio, inside", [(1.2, True), (0.8, True), (1.1999, True), (0.8001, True), (1.2001, False), (0.7999, False), (1.2 + 1e-9, False), (0.8 - 1e-9, False)])
def test_within_band_edges(ratio, inside):
    assert within_band(ratio) is inside


def test_within_band_other_width():
    assert within_band(1.05, band=0.05)
    assert not within_band(1.0501, band=0.05)


@pytest.mark.parametrize("ratio, band", [(float("nan"), 0.2), (None, 0.2), (1.0, -0.1), (1.0, float("nan"))])
def test_within_band_rejects(ratio, band):
    with pytest.raises(ValueError):
        within_band(ratio, band)


# largest and root sum square

def test_largest_in_either_order():
    assert largest({"vth": 2.0e-3, "beta": -3.0e-3}) == "beta"
    assert largest({"beta": -3.0e-3, "vth": 2.0e-3}) == "beta"
    assert largest({"vth": 3.0e-3, "beta": -2.0e-3}) == "vth"
    assert largest({"beta": -2.0e-3, "vth": 3.0e-3}) == "vth"


def test_largest_skips_unmodelled():
    # "zz_resistor" is last in name order and would win if None were read as anything
    assert largest({"vth": 1.0e-3, "beta": 2.0e-3, "zz_resistor": None}) == "beta"
    assert largest({"zz_resistor": None, "beta": 2.0e-3, "vth": 1.0e-3}) == "beta"


@pytest.mark.parametrize(
    "contributions",
    [{}, {"vth": None}, {"vth": None, "beta": None}, {"vth": float("nan"), "beta": 1.0}, {"vth": "1.0"}, [("vth", 1.0)]],
)
def test_largest_rejects(contributions):
    with pytest.raises(ValueError):
        largest(contributions)


# plots

def test_ranked_in_either_order():
    rows = [("vth", -3.0), ("beta", 4.0), ("resistor", None), ("gate", 1.0)]
    table = ranked(rows)
    assert [row[0] for row in table] == ["beta", "vth", "gate", "resistor"]
    assert [row[1] for row in table[:3]] == [4.0, 3.0, 1.0]
    assert [row[2] for row in table[:3]] == pytest.approx([4.0, 5.0, math.sqrt(26.0)])
    assert table[3][1:] == (None, None)
    assert ranked(rows[::-1]) == table


@pytest.mark.parametrize("rows", [[], [("vth", float("nan"))], [("vth",)], [(1, 2.0)]])
def test_ranked_rejects(rows):
    with pytest.raises(ValueError):
        ranked(rows)


def written_png(path) -> bool:
    return path.is_file() and path.stat().st_size > 0 and path.read_bytes()[:4] == PNG_MAGIC


def test_pareto_writes_png(tmp_path):
    rows = [("vth", 2.0e-3), ("beta", -3.0e-3), ("resistor", None)]
    assert written_png(pareto(tmp_path / "pareto.png", "bias mismatch", rows))


def test_pareto_all_unmodelled_writes_png(tmp_path):
    assert written_png(pareto(tmp_path / "pareto.png", NOT_MODELLED, [("resistor", None)]))


def test_pareto_rejects_empty(tmp_path):
    with pytest.raises(ValueError):
        pareto(tmp_path / "pareto.png", "empty", [])
    assert not (tmp_path / "pareto.png").exists()


def test_histograms_write_png(tmp_path):
    rng = np.random.default_rng(SEED)
    samples = {f"out{index}": rng.normal(1.0e-6, 2.0e-8, 200) for index in range(4)}
    predicted = {"out0": 2.0e-8, "out2": 2.5e-8}
    assert written_png(histograms(tmp_path / "hist.png", "bias outputs", samples, predicted))
    assert written_png(histograms(tmp_path / "plain.png", "bias outputs", {"out0": samples["out0"]}, None))


@pytest.mark.parametrize(
    "samples, predicted",
    [
        ({}, None),
        ({"out0": []}, None),
        ({"out0": [1.0, 2.0, 3.0]}, {"out1": 1.0}),
        ({"out0": [1.0, 2.0, 3.0]}, {"out0": 0.0}),
        ({"out0": [1.0, float("nan"), 3.0]}, None),
    ],
)
def test_histograms_reject(tmp_path, samples, predicted):
    with pytest.raises(ValueError):
        histograms(tmp_path / "hist.png", "bad", samples, predicted)
    assert not (tmp_path / "hist.png").exists()
