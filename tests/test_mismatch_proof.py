import json
from pathlib import Path

import pytest

from aqueduct.analysis.report import RESIDUAL_MAX, SLOPE_BAND

REPORT = Path("build/mismatch/report.json")
SAMPLES = 40


@pytest.fixture(scope="module")
def report():
    return json.loads(REPORT.read_text())


def test_report_holds_every_output(report):
    assert report["samples"] == SAMPLES
    assert [row["output"] for row in report["outputs"]] == [f"out{k}" for k in range(1, 9)]
    for row in report["outputs"]:
        assert row["minimum_ua"] <= row["mean_ua"] <= row["maximum_ua"]
        assert row["rms_ua"] > 0
        assert sum(row["histogram"]["counts"]) == SAMPLES
        assert len(row["histogram"]["edges_ua"]) == len(row["histogram"]["counts"]) + 1


def test_prediction_tracks_each_sample(report):
    # the breakdown's linear prediction on each sample's own draws
    for row in report["outputs"]:
        agreement = row["agreement"]
        assert abs(agreement["slope"] - 1.0) <= SLOPE_BAND, row["output"]
        assert agreement["residual_ratio"] <= RESIDUAL_MAX, row["output"]
        assert agreement["tracks"]


def test_trims_are_listed_and_never_zero(report):
    kinds = {row["kind"] for row in report["not_modelled"]}
    assert kinds == {"res_generic_nd"}
    for row in report["devices"]:
        if row["kind"] == "res_generic_nd":
            assert row["share_pct"] is None and row["sigma"] is None


def test_sigma_interval_holds_the_sample_sigma(report):
    for row in report["outputs"]:
        low, high = row["sigma_interval_pct"]
        assert low < row["sigma_pct"] < high
