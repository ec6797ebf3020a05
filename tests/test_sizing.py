import dataclasses
import json
import math
import re

import pytest

from aqueduct import spice
from aqueduct.sizing.common import HEADROOM_V, NOMINAL, SizingError, worst
from aqueduct.sizing.output_unit import (
    CASCODE_L,
    COLD,
    DEVICE,
    MIN_SEGMENT_W,
    UnitBench,
    compliance_margins,
    meets_headroom,
    pelgrom_pair_sigma_pct,
    pick_smallest,
    size_mirror_array,
)


@pytest.fixture(scope="module")
def array(sized_array):
    return sized_array


# Pelgrom

def test_pelgrom_hand_value():
    # sqrt(2) * 9 * 5.456e-3 / sqrt(2.34 * 12.4) = 0.069445 / 5.38665 = 1.2892 %
    assert pelgrom_pair_sigma_pct(9.0, 5.456e-3, 2.34, 12.4) == pytest.approx(1.290, abs=1e-3)


def test_pelgrom_rejects_empty_device():
    with pytest.raises(ValueError):
        pelgrom_pair_sigma_pct(9.0, 5.456e-3, 0.0, 12.4)


# compliance decision

@pytest.mark.parametrize("vdsat_unit, vdsat_cascode, device, margin, passes", [
    (0.1501, 0.05, "unit", 0.0499, False),
    (0.1499, 0.05, "unit", 0.0501, True),
    (0.10, 0.0701, "cascode", 0.0499, False),
    (0.10, 0.0699, "cascode", 0.0501, True),
])
def test_margin_around_rule(vdsat_unit, vdsat_cascode, device, margin, passes):
    margins = compliance_margins(vdsat_unit, vdsat_cascode)
    assert margins[device] == pytest.approx(margin)
    assert meets_headroom(margins) is passes


def test_margin_on_the_rule_passes():
    assert meets_headroom({"unit": HEADROOM_V})


# worst and least picks

@pytest.mark.parametrize("values", [{"unit": 0.06, "cascode": 0.08}, {"cascode": 0.08, "unit": 0.06}])
def test_worst_both_orders(values):
    assert worst(values, "min") == ("unit", 0.06)
    assert worst(values, "max") == ("cascode", 0.08)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"unit": 0.06}, key="median")


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_smallest_area_both_orders(reverse):
    rows = [{"area": 40.0, "l": 10.0}, {"area": 30.0, "l": 12.0}]
    assert pick_smallest(rows[::-1] if reverse else rows)["l"] == 12.0


@pytest.mark.parametrize("reverse", [False, True])
def test_near_tie_goes_to_shorter_device(reverse):
    rows = [{"area": 30.0, "l": 12.0}, {"area": 29.8, "l": 13.0}]
    assert pick_smallest(rows[::-1] if reverse else rows)["l"] == 12.0


def test_pick_smallest_rejects_empty():
    with pytest.raises(ValueError):
        pick_smallest([])


# refusals before any run

def test_target_looser_than_limit_fails(kit):
    with pytest.raises(SizingError, match="looser"):
        size_mirror_array(kit, target_pct=2.5, limit_pct=2.0)


def test_cascode_outside_bin_fails(kit):
    with pytest.raises(SizingError, match="outside the kit"):
        size_mirror_array(kit, cascode_l=25.0)


# sizing with ngspice

def test_sized_unit_meets_target_and_compliance(array):
    predicted = array.predicted
    assert predicted["sigma_pct"] <= predicted["target_pct"] == 1.3
    assert predicted["limit_pct"] == 2.0
    assert predicted["compliance_margin_v"] >= HEADROOM_V
    assert predicted["unit_margin_v"] >= HEADROOM_V
    assert predicted["cascode_margin_v"] >= HEADROOM_V
    assert predicted["compliance_margin_v"] == min(predicted["unit_margin_v"], predicted["cascode_margin_v"])
    assert predicted["compliance_corner"] == "sf, -40 C, 1.08 V, load node 0.32 V"
    assert predicted["candidates_run"] > 0


def test_recorded_sigma_matches_hand_calculation(kit, array):
    predicted = array.predicted
    unit_w = array.segment.w * array.segments
    by_hand = math.sqrt(2) * predicted["gm_id"] * kit.mismatch[DEVICE] / math.sqrt(unit_w * array.segment.l) * 100
    assert predicted["sigma_pct"] == pytest.approx(by_hand, rel=1e-9)


def test_sized_devices_are_drawable(kit, array):
    assert array.segment.name == "unit" and array.segment.kind == DEVICE
    assert array.cascode.name == "cascode" and array.cascode.kind == DEVICE
    assert (array.cascode.w, array.cascode.l) == (array.segment.w, 0.5)
    assert array.segments == 2 and array.outputs == 8
    assert array.segment.w >= MIN_SEGMENT_W
    assert array.segment.w * 100 == pytest.approx(round(array.segment.w * 100), abs=1e-9)
    kit.check_size(DEVICE, array.segment.w, array.segment.l)
    kit.check_size(DEVICE, array.cascode.w, array.cascode.l)
    json.dumps(array.to_dict())


def test_impossible_target_fails(kit):
    with pytest.raises(SizingError, match="no output unit"):
        size_mirror_array(kit, target_pct=0.3)


# bench decks

def whole_library(kit, section):
    return [spice.library_line(kit, section)]


def unit_bench(kit):
    return UnitBench(kit, segments=2, cascode_l=CASCODE_L, iref=1e-6)


def test_unit_bench_as_with_whole_library(kit, monkeypatch):
    key = (105, 8.0)
    continuous = unit_bench(kit)
    continuous.evaluate([key])
    monkeypatch.setattr(spice, "continuous_lines", whole_library)
    whole = unit_bench(kit)
    whole.evaluate([key])

    assert spice.library_line(kit, COLD[0]) in whole._deck(COLD, [key])[0].splitlines()
    monkeypatch.undo()
    assert ".lib " not in continuous._deck(COLD, [key])[0]
    for section in (NOMINAL[0], COLD[0]):
        for points in ("points", "cascode_points"):
            fast = getattr(continuous, points)[key][section]
            full = getattr(whole, points)[key][section]
            assert fast.gm_id == pytest.approx(full.gm_id, rel=1e-9)
            assert fast.vdsat == pytest.approx(full.vdsat, rel=1e-9)


def test_unit_bench_corner_without_continuous_models_fails(kit, tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "continuous").symlink_to(kit.library.parent / "continuous")
    text = kit.library.read_text()
    section = re.search(r"^\.lib sf\n.*?^\.endl sf\n", text, re.M | re.S)[0]
    legacy = re.sub(r"^\.include continuous/.*\n", "", section, flags=re.M)
    assert legacy != section
    (combined / "sky130.lib.spice").write_text(text.replace(section, legacy))
    copy = dataclasses.replace(kit, root=tmp_path / "sky130A")

    monkeypatch.setattr(spice, "run_many", None)
    with pytest.raises(spice.SpiceError, match="section 'sf' .* includes no continuous models"):
        unit_bench(copy).evaluate([(105, 8.0)])
