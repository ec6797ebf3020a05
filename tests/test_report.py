import numpy as np
import pytest

from aqueduct.analysis.breakdown import Breakdown
from aqueduct.analysis.circuit import Device
from aqueduct.analysis.montecarlo import MonteCarlo
from aqueduct.analysis.report import build_report, markdown


def device(path: str, kind: str) -> Device:
    return Device(path, kind, 1.0, 1.0, ("a", "b", "0", "0"), f"vg_{path}")


def case(order: list[int]) -> tuple[Breakdown, MonteCarlo]:
    devices = [device("small", "nfet_01v8_lvt"), device("large", "pfet_01v8_lvt"), device("trim", "res_generic_nd")]
    gain = np.array([[1e-6, -3e-6, 2e-7], [-1e-6, -3e-6, 2e-7]])
    sigma = np.array([1e-2, 1e-2, np.nan])
    devices = [devices[index] for index in order]
    gain, sigma = gain[:, order], sigma[order]
    result = Breakdown("case", 27.0, ("out1", "out2"), np.array([1e-6, 1e-6]), devices, gain, np.ones(3), gain,
                       sigma, {})
    currents = np.array([[1.00, 1.02], [1.02, 0.98], [0.98, 1.00], [1.00, 1.00]]) * 1e-6
    draws = np.array([[1e-3, 0, 0], [0, 1e-3, 0], [-1e-3, 0, 0], [0, -1e-3, 1e-2]])[:, order]
    return result, MonteCarlo("case", 27.0, 1, ("out1", "out2"), currents, draws, [1], 20, [])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_shares_sorted_by_size_in_any_order(order):
    result, samples = case(order)
    report = build_report(result, samples, {"command": "case"})
    assert [row["device"] for row in report["devices"]] == ["large", "small", "trim"]
    assert report["devices"][0]["share_pct"] == pytest.approx(-3.0)
    assert report["largest_common"] == "large"
    assert report["not_modelled"] == [{"device": "trim", "kind": "res_generic_nd", "pct_per_unit": pytest.approx(20.0)}]


def test_outputs_by_hand():
    result, samples = case([0, 1, 2])
    report = build_report(result, samples, {"command": "case"})
    first = report["outputs"][0]
    assert first["mean_ua"] == pytest.approx(1.0)
    assert first["rms_ua"] == pytest.approx(np.sqrt(0.0008 / 3))
    assert sum(first["histogram"]["counts"]) == 4
    # shares of 1 and 3 % make sqrt(10) % for each output; the branch part is the 1 %
    assert first["breakdown_pct"] == pytest.approx(np.sqrt(10.0))
    assert report["branch_pct"] == [pytest.approx(1.0), pytest.approx(1.0)]
    assert report["pair"]["breakdown_pct"] == pytest.approx(2.0)
    assert "not modelled by the kit" in markdown(report)


def test_outputs_that_differ_fail():
    result, samples = case([0, 1, 2])
    samples.outputs = ("out1", "out3")
    with pytest.raises(ValueError, match="outputs"):
        build_report(result, samples, {"command": "case"})
