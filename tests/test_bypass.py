from dataclasses import replace

import pytest

from aqueduct.sizing import bypass
from aqueduct.sizing.bypass import CAP_HIGH_POINTS, SUPPLY_POINTS, SUPPLY_TARGET, Plan, Point
from aqueduct.sizing.common import SizingError
from aqueduct.sizing.runner import Corner

WORST = SUPPLY_POINTS[0]
DENSITY = {"IREF": 6e-15, "ng": 6e-15, "NCAS": 7e-15, "nc1": 7e-15, "nc2": 7e-15, "PG": 3e-15, "PC": 2.5e-15,
           "mim": 2e-15}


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


def test_a_figure_just_over_the_target_bypasses_the_line_with_the_larger_share_when_both_need_a_unit(sized_tree):
    fake = FakeBenches(SUPPLY_TARGET + 0.01, {"IREF": 0.2, "PG": 0.5})
    result = bypass.size_bypass(fake, sized_tree, log=lambda _: None)
    assert [part.line for part in result.tree.core.bypass] == ["PG"]
    assert result.record["sens_1mhz_pct_per_v"]["value"] <= SUPPLY_TARGET
    assert result.record["steps"][0]["line"] == "PG"


def test_a_pmos_line_gets_pfet_capacitors_to_vdd_under_its_mim(sized_tree):
    result = bypass.size_bypass(FakeBenches(30.0, {"PG": 0.5, "IREF": 0.1}), sized_tree, log=lambda _: None)
    parts = {part.line: part for part in result.tree.core.bypass}
    assert parts["PG"].rail == "VDD" and parts["PG"].mos_count == parts["PG"].mim_count > 0
    assert parts["PG"].mos.kind == "pfet_01v8_lvt"
    line = result.record["lines"]["PG"]
    assert line["mos_kind"] == "pfet_01v8_lvt"
    assert line["mos_density_ff_per_um2"] == pytest.approx(3.0)
    assert line["capacitance_pf"] == pytest.approx(line["units"] * (3e-15 + 2e-15) * 100 * 1e12)


def test_the_pfet_capacitor_has_its_drain_source_and_bulk_on_vdd(sized_tree):
    from aqueduct import netlist

    plan = Plan(farads={"PG": 1e-12}, densities=dict(DENSITY))
    core = replace(sized_tree.core, bypass=plan.parts())
    lines = netlist.bias_core(core).splitlines()
    assert [line.split()[1:5] for line in lines if line.startswith("Xbmpg_")] == [["VDD", "PG", "VDD", "VDD"]] * 2
    assert all(line.split()[5] == "sky130_fd_pr__pfet_01v8_lvt" for line in lines if line.startswith("Xbmpg_"))
    assert [line.split()[1:3] for line in lines if line.startswith("Xbcpg_")] == [["PG", "VDD"]] * 2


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


def test_cheapest_step_takes_the_larger_drop_when_both_need_a_unit_in_both_orders():
    plan = Plan(densities=dict(DENSITY))
    assert bypass.cheapest_step({"IREF": 12.0, "PG": 11.5}, 12.1, plan)[0] == "PG"
    assert bypass.cheapest_step({"PG": 11.5, "IREF": 12.0}, 12.1, plan)[0] == "PG"
    assert bypass.cheapest_step({"IREF": 11.5, "PG": 12.0}, 12.1, plan)[0] == "IREF"
    with pytest.raises(SizingError, match="no line"):
        bypass.cheapest_step({"IREF": 12.1, "PG": 12.2}, 12.1, plan)


def test_cheapest_step_opens_a_rail_only_when_it_saves_a_row_of_units():
    # IREF is bypassed to VSS; PG needs a row of its own in the n-well
    plan = Plan(farads={"IREF": 0.8e-12}, densities=dict(DENSITY))
    for trials in ({"NCAS": 12.0, "PG": 11.0}, {"PG": 11.0, "NCAS": 12.0}):
        assert bypass.cheapest_step(trials, 12.1, plan)[0] == "NCAS"
    # NCAS at its largest step, 4 pF in five units, against PG's one unit and a row
    assert bypass.cheapest_step({"NCAS": 12.099, "PG": 11.0}, 12.1, plan)[0] == "NCAS"
    assert bypass.cheapest_step({"NCAS": 12.1, "PG": 11.0}, 12.1, plan)[0] == "PG"


def test_cheapest_step_fills_a_unit_already_drawn_before_opening_a_line():
    # an IREF unit holds 0.8 pF; 0.3 pF placed leaves room for the least step of 0.5 pF
    for placed, chosen in ((0.3e-12, "IREF"), (0.31e-12, "NCAS")):
        plan = Plan(farads={"IREF": placed}, densities=dict(DENSITY))
        for trials in ({"IREF": 11.9, "NCAS": 11.0}, {"NCAS": 11.0, "IREF": 11.9}):
            assert bypass.cheapest_step(trials, 12.1, plan)[0] == chosen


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
    # 1 pF over (3 + 2) fF/um2 * 100 um2
    assert Plan(farads={"PG": 1e-12}, densities=dict(DENSITY)).units("PG") == 2


@pytest.mark.parametrize("line, missing", [("PG", "PG"), ("PC", "PC"), ("PG", "mim"), ("ng", "ng")])
def test_a_missing_density_fails_on_either_rail(line, missing):
    densities = {name: value for name, value in DENSITY.items() if name != missing}
    with pytest.raises(SizingError, match=f"density for {missing}"):
        Plan(farads={line: 1e-12}, densities=densities).units(line)


@pytest.mark.parametrize("farads, units", [(1.0001e-12, 3), (0.9999e-12, 2)])
def test_units_round_up_just_past_a_whole_unit(farads, units):
    # a PG unit holds (3 + 2) fF/um2 * 100 um2 = 0.5 pF
    assert Plan(farads={"PG": farads}, densities=dict(DENSITY)).units("PG") == units


def test_every_sign_off_corner_is_screened():
    assert len(SUPPLY_POINTS) == 81
    assert {point.corner.res for point in CAP_HIGH_POINTS} == {"high"}


def test_area_estimate_is_the_drawn_block(sized_tree):
    from pathlib import Path

    from aqueduct.sizing.area import estimated_area

    area = estimated_area(sized_tree)
    root = Path(__file__).resolve().parents[1]
    sizes = {}
    for cell in ("bias_core", "mirror_array", "bias_tree"):
        lef = (root / "lef" / f"{cell}.lef").read_text()
        sizes[cell] = [float(word) for word in lef.split("SIZE", 1)[1].split(";")[0].split(" BY ")]
    width, height = sizes["bias_core"]
    assert area["core_um2"] == pytest.approx(width * height, rel=1e-6)
    assert area["mirror_array_um2"] == pytest.approx(sizes["mirror_array"][0] * sizes["mirror_array"][1], rel=1e-6)
    assert area["total_um2"] == pytest.approx(sizes["bias_tree"][0] * sizes["bias_tree"][1], rel=1e-6)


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


# densities on the schematic

# toxe of plowvt_model.1 (L 8 to 20.2 um, W 7 to 1010 um) in continuous/models_fet.spice
PFET_OXIDE_F_PER_UM2 = 3.9 * 8.854e-12 / 4.23e-9 * 1e-12


def test_densities_read_each_mos_capacitor_at_its_gate_to_bulk_voltage(kit, sized_tree, monkeypatch):
    from aqueduct.analysis import capacitance

    real = capacitance.capacitance
    calls = {}

    def spy(kit, device, volts, *args, **kwargs):
        calls[device.kind] = list(volts)
        return real(kit, device, volts, *args, **kwargs)

    monkeypatch.setattr(capacitance, "capacitance", spy)
    point = next(point for point in SUPPLY_POINTS if point.label == "ss -40 C, 1.08 V")
    found = bypass.SpiceBenches(kit, 1).densities(sized_tree, point)
    assert set(found) == set(bypass.RAILS) | {"mim"}

    # PG and PC sit one VSG under VDD, so the pfet's gate is below its bulk
    assert len(calls["pfet_01v8_lvt"]) == 2 and all(-point.vdd < value < 0 for value in calls["pfet_01v8_lvt"])
    assert len(calls["nfet_01v8_lvt"]) == 5 and all(0 < value < point.vdd for value in calls["nfet_01v8_lvt"])
    for line in ("PG", "PC"):
        assert 0.2 < found[line] / PFET_OXIDE_F_PER_UM2 < 0.6
