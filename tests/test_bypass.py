import pytest

from aqueduct.sizing import bypass
from aqueduct.sizing.bypass import CAP_HIGH_POINTS, SUPPLY_POINTS, SUPPLY_TARGET, Plan, Point
from aqueduct.sizing.common import SizingError
from aqueduct.sizing.runner import Corner

WORST = SUPPLY_POINTS[0]
DENSITY = {"IREF": 6e-15, "ng": 6e-15, "NCAS": 7e-15, "nc1": 7e-15, "nc2": 7e-15, "mim": 2e-15}


class FakeBenches:
    """Bench figures that fall as capacitance is added, each line with its own weight."""

    def __init__(self, start: float, weights: dict[str, float], settle_us: float = 10.0):
        self.start = start
        self.weights = weights
        self.settle_us = settle_us

    def figure(self, tree, point, extra=None) -> float:
        farads = {part.line: 0.0 for part in tree.core.bypass}
        for part in tree.core.bypass:
            unit = part.mim_count * 206e-15 + (part.mos_count * 600e-15 if part.mos else 0.0)
            farads[part.line] += unit
        if extra:
            farads[extra[0]] = farads.get(extra[0], 0.0) + extra[1]
        scale = 1.0 if point == WORST else 0.5
        weighted = sum(self.weights.get(line, 0.0) * value / 1e-12 for line, value in farads.items())
        return scale * self.start / (1.0 + weighted)

    def supply(self, tree, points):
        return {point: (self.figure(tree, point), 2 * self.figure(tree, point)) for point in points}

    def trials(self, tree, point, farads):
        return {line: self.figure(tree, point, (line, farads)) for line in bypass.RAILS}

    def densities(self, tree, point):
        return dict(DENSITY)

    def startup(self, tree, points):
        return {point: self.settle_us for point in points}


def test_a_figure_just_under_the_target_adds_nothing(sized_tree):
    result = bypass.size_bypass(FakeBenches(SUPPLY_TARGET - 0.01, {"IREF": 1.0}), sized_tree, log=lambda _: None)
    assert result.tree.core.bypass == []
    assert result.record["lines"] == {}
    assert result.record["sens_1mhz_pct_per_v"]["value"] == pytest.approx(SUPPLY_TARGET - 0.01)


def test_a_figure_just_over_the_target_bypasses_the_line_with_the_largest_share(sized_tree):
    fake = FakeBenches(SUPPLY_TARGET + 0.01, {"IREF": 0.2, "PG": 0.5})
    result = bypass.size_bypass(fake, sized_tree, log=lambda _: None)
    assert [part.line for part in result.tree.core.bypass] == ["PG"]
    assert result.record["sens_1mhz_pct_per_v"]["value"] <= SUPPLY_TARGET
    assert result.record["steps"][0]["line"] == "PG"


def test_an_nmos_line_gets_mos_capacitors_under_its_mim(sized_tree):
    result = bypass.size_bypass(FakeBenches(30.0, {"IREF": 0.5, "PG": 0.1}), sized_tree, log=lambda _: None)
    parts = {part.line: part for part in result.tree.core.bypass}
    assert parts["IREF"].rail == "VSS" and parts["IREF"].mos_count == parts["IREF"].mim_count > 0
    assert parts["IREF"].mos.kind == "nfet_01v8_lvt"
    line = result.record["lines"]["IREF"]
    assert line["capacitance_pf"] == pytest.approx(line["units"] * (6e-15 + 2e-15) * 100 * 1e12)
    assert result.record["sens_1mhz_pct_per_v"]["value"] <= SUPPLY_TARGET


def test_start_up_just_over_the_limit_fails_and_just_under_passes(sized_tree):
    with pytest.raises(SizingError, match="start-up"):
        bypass.size_bypass(FakeBenches(30.0, {"IREF": 0.5}, settle_us=20.01), sized_tree, log=lambda _: None)
    result = bypass.size_bypass(FakeBenches(30.0, {"IREF": 0.5}, settle_us=19.99), sized_tree, log=lambda _: None)
    assert result.record["startup_cap_high_us"]["worst"] == pytest.approx(19.99)
    assert result.record["startup_cap_high_us"]["points"] == len(CAP_HIGH_POINTS)


def test_no_line_that_helps_fails(sized_tree):
    with pytest.raises(SizingError, match="no line"):
        bypass.size_bypass(FakeBenches(30.0, {}), sized_tree, log=lambda _: None)


def test_largest_share_in_both_orders():
    assert bypass.largest_share({"IREF": 10.0, "PG": 12.0}, 20.0) == ("IREF", 10.0)
    assert bypass.largest_share({"IREF": 12.0, "PG": 10.0}, 20.0) == ("PG", 10.0)
    with pytest.raises(SizingError):
        bypass.largest_share({"IREF": 20.0, "PG": 21.0}, 20.0)


def test_step_follows_the_trial_slope_inside_its_bounds():
    # 1 pF took 2 %/V off; 4 %/V more to go needs 2 pF
    assert bypass.step_farads(16.0, 2.0, 12.0) == pytest.approx(2e-12)
    assert bypass.step_farads(12.1, 2.0, 12.0) == pytest.approx(bypass.STEP_F[0])
    assert bypass.step_farads(60.0, 2.0, 12.0) == pytest.approx(bypass.STEP_F[1])


def test_holds_just_over_and_just_under():
    point = Point(Corner("tt", 27.0), 1.2)
    assert bypass.holds({point: (SUPPLY_TARGET, 30.0)})
    assert not bypass.holds({point: (SUPPLY_TARGET + 1e-6, 30.0)})


def test_units_need_a_measured_density():
    plan = Plan(farads={"IREF": 1e-12})
    with pytest.raises(SizingError, match="density"):
        plan.units("IREF")
    plan.densities = dict(DENSITY)
    assert plan.units("IREF") == 2
    assert Plan(farads={"PG": 1e-12}, densities={"mim": 2e-15}).units("PG") == 5


def test_every_sign_off_corner_is_screened():
    assert len(SUPPLY_POINTS) == 81
    assert {point.corner.res for point in CAP_HIGH_POINTS} == {"high"}


def test_area_estimate_adds_its_parts(sized_tree):
    from pathlib import Path

    from aqueduct.sizing.area import LINES_SHARE, MOS_CAPACITOR_FACTOR, estimated_area

    area = estimated_area(sized_tree)
    lef = (Path(__file__).resolve().parents[1] / "lef" / "mirror_array.lef").read_text()
    width, height = (float(word) for word in lef.split("SIZE", 1)[1].split(";")[0].split(" BY "))
    assert area["mirror_array_um2"] == pytest.approx(width * height, rel=1e-6)
    units = sum(part.mos_count for part in sized_tree.core.bypass if part.mos)
    assert area["mos_capacitors_um2"] == pytest.approx(units * 100.0 * MOS_CAPACITOR_FACTOR)
    parts = area["core_um2"] + area["mirror_array_um2"] + area["mos_capacitors_um2"] + area["mim_beyond_core_um2"]
    assert area["total_um2"] == pytest.approx(parts * (1 + LINES_SHARE))


class CountingBenches(FakeBenches):
    """Counts the supply points run, and checks each with the capacitors of the call."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.supply_points = 0
        self.last = {}

    def supply(self, tree, points):
        self.supply_points += len(points)
        found = super().supply(tree, points)
        key = tuple((part.line, part.mim_count) for part in tree.core.bypass)
        for point in points:
            self.last[point] = key
        return found


def test_every_point_is_screened_again_with_the_final_capacitors(sized_tree):
    fake = CountingBenches(30.0, {"IREF": 0.5, "PG": 0.1})
    result = bypass.size_bypass(fake, sized_tree, log=lambda _: None)
    final = tuple((part.line, part.mim_count) for part in result.tree.core.bypass)
    assert set(fake.last) == set(SUPPLY_POINTS)
    assert all(key == final for key in fake.last.values())
    # a step is taken on a fresh figure of the highest point, so the whole set is retaken once, at the end
    steps = len(result.record["steps"])
    assert steps == 2
    assert fake.supply_points <= 2 * len(SUPPLY_POINTS) + steps * bypass.KEPT
