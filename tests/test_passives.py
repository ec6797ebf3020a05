import math
from pathlib import Path

import pytest

from aqueduct import cli, spice
from aqueduct.analysis import passives
from aqueduct.analysis.passives import PassivesError, Point

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
BENCH = ROOT / "benches" / "schematic" / "headroom.sp"
SEGMENT = "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10"
TRIM = "XRt r1 VSS VSS sky130_fd_pr__res_generic_nd w=1 l=259.72"
MIRROR = "Xm3 p3 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=41.24 l=8"


@pytest.fixture(scope="module")
def cells():
    missing = [name for name in passives.NETLISTS if not (NETLISTS / name).is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing from {NETLISTS}; run aqueduct build first")
    return passives.read_netlists(NETLISTS)


@pytest.fixture(scope="module")
def bench():
    return BENCH.read_text()


def figures(currents, iq=8.0, margins=None) -> dict[str, list[float]]:
    margins = {"margin_m1_v": [0.2], "margin_unit_v": [0.1]} if margins is None else margins
    return {"iout_ua": list(currents), "iq_ua": [iq], **margins}


# card TC at the nominal sheet, worked by hand

def test_card_tc_at_85_c_against_the_card_formula(kit):
    data = kit.resistors()
    # resbody: tc1 = -1.47e-3 - 5e-7 * 2000 ohm/sq = -2.47e-3, tc2 = 2.7e-6, tnom 25 C
    hot = 1 + (-2.47e-3) * 60 + 2.7e-6 * 60**2
    centre = 1 + (-2.47e-3) * 2 + 2.7e-6 * 2**2
    assert hot == pytest.approx(0.86152, rel=1e-12)
    assert centre == pytest.approx(0.9950708, rel=1e-12)
    assert passives.xhigh_sheet(data, "nom") == 2000.0
    assert data.card_tc("res_xhigh_po", 85.0, 2000.0) == pytest.approx(hot, rel=1e-12)
    assert data.card_tc("res_xhigh_po", 27.0, 2000.0) == pytest.approx(centre, rel=1e-12)
    assert passives.card_scale(data, "nom", 85.0) == pytest.approx(0.86152 / 0.9950708, rel=1e-12)


def test_card_tc_at_the_high_sheet(kit):
    data = kit.resistors()
    # tc1 = -1.47e-3 - 5e-7 * 2300 = -2.62e-3 at -40 C, dT = -65
    assert passives.xhigh_sheet(data, "high") == 2300.0
    cold = 1 + (-2.62e-3) * -65 + 2.7e-6 * 65**2
    centre = 1 + (-2.62e-3) * 2 + 2.7e-6 * 2**2
    assert cold == pytest.approx(1.1817075, rel=1e-12)
    assert passives.card_scale(data, "high", -40.0) == pytest.approx(cold / centre, rel=1e-12)


def test_unknown_resistor_corner_fails(kit):
    with pytest.raises(PassivesError, match="typical"):
        passives.xhigh_sheet(kit.resistors(), "typical")


# stretching res_xhigh_po through its length

def test_length_scaled_by_the_formula():
    # 0.0592 + (10 - 0.0592) * 0.86152 = 8.623398
    text = passives.scale_xhigh("\n".join([MIRROR, SEGMENT, TRIM]), 0.86152)
    assert text.splitlines() == [MIRROR, "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=8.6234", TRIM]


def test_every_xhigh_line_and_no_other_line_changes(cells):
    scaled = passives.scale_xhigh(cells, 0.9).splitlines()
    original = cells.splitlines()
    assert len(scaled) == len(original)
    stretched = 0
    for before, after in zip(original, scaled):
        if "res_xhigh_po" in before:
            length = float(before.rsplit("l=", 1)[1])
            assert float(after.rsplit("l=", 1)[1]) == pytest.approx(0.0592 + (length - 0.0592) * 0.9, rel=1e-5)
            stretched += 1
        else:
            assert after == before
    assert stretched > 0


def test_netlist_without_xhigh_fails():
    with pytest.raises(PassivesError, match="no res_xhigh_po"):
        passives.scale_xhigh("\n".join([MIRROR, TRIM, "* sky130_fd_pr__res_xhigh_po in a comment"]), 0.9)


@pytest.mark.parametrize("line", [
    "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41",
    "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=ten",
    "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l={lseg}",
    "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10 l=12",
    "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l = 10",
    "XR_1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=0.05",
])
def test_garbled_xhigh_line_fails(line):
    with pytest.raises(PassivesError, match="line 2"):
        passives.scale_xhigh("\n".join([MIRROR, line, TRIM]), 0.9)


@pytest.mark.parametrize("factor", [0.0, -0.5, math.nan, math.inf])
def test_unusable_factor_fails(factor):
    with pytest.raises(PassivesError):
        passives.scale_xhigh(SEGMENT, factor)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "bias_core.spice").write_text(MIRROR + "\n")
    with pytest.raises(PassivesError, match="mirror_array.spice is missing"):
        passives.read_netlists(tmp_path)


# least and greatest

def test_least_and_greatest_in_both_orders():
    assert passives.least_and_greatest([(0.9, "a"), (1.1, "b")]) == ((0.9, "a"), (1.1, "b"))
    assert passives.least_and_greatest([(1.1, "b"), (0.9, "a")]) == ((0.9, "a"), (1.1, "b"))
    assert passives.least_and_greatest([(1.0, "m"), (0.8, "l"), (1.3, "g")]) == ((0.8, "l"), (1.3, "g"))


def test_least_and_greatest_of_nothing_or_nan_fails():
    with pytest.raises(PassivesError):
        passives.least_and_greatest([])
    with pytest.raises(PassivesError, match="b"):
        passives.least_and_greatest([(1.0, "a"), (math.nan, "b")])


# the window

def test_window_edges_and_just_past_them():
    assert passives.inside_window([0.6, 1.0, 1.6])
    assert not passives.inside_window([0.5999, 1.0])
    assert not passives.inside_window([1.0, 1.6001])


def test_window_without_currents_fails():
    with pytest.raises(PassivesError):
        passives.inside_window([])
    with pytest.raises(PassivesError):
        passives.inside_window([1.0, math.nan])


# figures of one run

def test_figures_read_back():
    currents, iq, margins = passives.read_figures(figures([1.0] * 8, iq=7.5))
    assert currents == (1.0,) * 8 and iq == 7.5
    assert margins == {"margin_m1_v": 0.2, "margin_unit_v": 0.1}


@pytest.mark.parametrize("broken", [
    figures([1.0] * 7),
    figures([1.0] * 9),
    {"iout_ua": [1.0] * 8, "margin_m1_v": [0.2]},
    figures([1.0] * 8, margins={}),
    figures([1.0] * 8, margins={"margin_m1_v": [0.2, 0.3]}),
    figures([1.0] * 7 + [math.nan]),
])
def test_missing_or_garbled_figures_fail(broken):
    with pytest.raises(PassivesError):
        passives.read_figures(broken)


def test_least_margin_of_a_point_in_both_orders():
    point = Point("tt", "nom", 27.0, 1.2)
    for margins in ({"margin_m1_v": 0.2, "margin_unit_v": 0.1}, {"margin_unit_v": 0.1, "margin_m1_v": 0.2}):
        row = passives.point_row(passives.Outcome(point, "runs/run000", (1.0,) * 8, 8.0, margins))
        assert (row["least_margin"], row["least_margin_v"]) == ("margin_unit_v", 0.1)


# the studies' points

def test_study_points(kit):
    data = kit.resistors()
    points = passives.study_points(data)
    assert len(points) == 5 * 3 * 2 * 3 * 2
    for point in points:
        expected = passives.card_scale(data, point.res, point.temp) if point.tc == "card" else 1.0
        assert point.scale == expected


def test_crossing_points():
    points = passives.crossing_points()
    assert len(points) == 2 + 2 * 5 * 3 * 3
    assert points[:2] == [Point("ss", "nom", -40.0, 1.08), Point("ff", "nom", 85.0, 1.08)]
    assert {point.res for point in points[2:]} == {"high", "low"}
    assert all(point.scale == 1.0 and point.tc == "sim" for point in points)


# the studies without ngspice

class FakeRaw:
    def __init__(self, nets):
        self.nets = nets

    def get_trace_names(self):
        return [f"v({net})" for net in self.nets] + ["i(vdd)"]

    def get_trace(self, name):
        value = self.nets[name[2:-1]]

        class Trace:
            @staticmethod
            def get_wave():
                return [value]
        return Trace


PLAUSIBLE_NETS = {"vdd": 1.2, "xdut.xcore.b1x": 0.11, "xdut.xcore.nc1": 0.75}


def fake_runs(currents_of, margin_of=lambda index: 0.1, nets_of=lambda index, guided: PLAUSIBLE_NETS, decks_seen=None):
    def run_many(decks, *, folder, jobs, expect=(), raw=False):
        assert raw
        guided = Path(folder).name == passives.GUIDED
        if decks_seen is not None:
            decks_seen.extend(decks)
        return [spice.Run(Path(folder) / f"run{index:03d}",
                          figures(currents_of(index), margins={"margin_m1_v": [0.3], "margin_unit_v": [margin_of(index)]}),
                          FakeRaw(nets_of(index, guided)))
                for index in range(len(decks))]
    return run_many


def test_crossings_name_the_runs_of_their_extremes(kit, bench, cells, tmp_path, monkeypatch):
    def currents(index):
        base = {5: 0.55, 40: 1.7}.get(index, 1.0)
        return [base + 0.001 * output for output in range(8)]

    monkeypatch.setattr(spice, "run_many", fake_runs(currents, lambda index: 0.05 if index == 17 else 0.1))
    report = passives.crossings_study(kit, bench, cells, tmp_path, 4, "test")
    summary = report["summary"]
    assert (summary["least"]["run"], summary["least"]["output"]) == ("runs/run005", "out1")
    assert (summary["greatest"]["run"], summary["greatest"]["output"]) == ("runs/run040", "out8")
    assert (summary["least_margin"]["run"], summary["least_margin"]["margin"]) == ("runs/run017", "margin_unit_v")
    assert summary["inside_window"] is False
    assert [row["inside_window"] for row in report["points"]].count(False) == 2
    assert report["run"]["runs"] == 92
    text = (tmp_path / "report.md").read_text()
    assert text.startswith("# ") and "`test`" in text and "runs/run017" in text


def test_study_splits_simulated_and_card_points(kit, bench, cells, tmp_path, monkeypatch):
    # odd runs carry the card's TC
    monkeypatch.setattr(spice, "run_many", fake_runs(lambda index: [1.0 + index * 1e-3] * 8))
    report = passives.resistor_tc_study(kit, bench, cells, tmp_path, 4, "test")
    assert report["sim"]["least"]["run"] == "runs/run000"
    assert report["sim"]["greatest"]["run"] == "runs/run178"
    assert report["card"]["least"]["run"] == "runs/run001"
    assert report["card"]["greatest"]["run"] == "runs/run179"
    assert report["card"]["greatest"]["point"].endswith(f"x{passives.card_scale(kit.resistors(), 'low', 85.0):.5f}")
    assert (tmp_path / "report.json").is_file()


def test_a_short_run_fails_the_study(kit, bench, cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_many", fake_runs(lambda index: [1.0] * (7 if index == 3 else 8)))
    with pytest.raises(PassivesError, match="run003"):
        passives.crossings_study(kit, bench, cells, tmp_path, 4, "test")
    assert not (tmp_path / "report.json").exists()


# false operating points

FALSE_NETS = dict(PLAUSIBLE_NETS, **{"xdut.xcore.b1x": 2.7e4})


def test_a_false_point_runs_again_with_node_sets(kit, bench, cells, tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run_many", fake_runs(
        lambda index: [1.0] * 8, nets_of=lambda index, guided: FALSE_NETS if index == 13 and not guided else PLAUSIBLE_NETS,
        decks_seen=decks))
    report = passives.crossings_study(kit, bench, cells, tmp_path, 4, "test")
    assert len(decks) == 93
    assert ".nodeset v(xdut.xcore.b1x)=0.11" in decks[-1]
    assert ".nodeset v(vdd)" not in decks[-1]
    guided = [row for row in report["points"] if row["guided"]]
    assert [row["run"] for row in guided] == ["runs/guided/run000"]
    assert guided[0]["point"] == report["points"][13]["point"]
    assert "1 of them first settled" in (tmp_path / "report.md").read_text()


def test_a_point_that_stays_false_fails_the_study(kit, bench, cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_many", fake_runs(
        lambda index: [1.0] * 8, nets_of=lambda index, guided: FALSE_NETS if guided or index == 13 else PLAUSIBLE_NETS))
    with pytest.raises(PassivesError, match="false operating point after node sets, xdut.xcore.b1x"):
        passives.crossings_study(kit, bench, cells, tmp_path, 4, "test")
    assert not (tmp_path / "report.json").exists()


def test_guide_prefers_the_same_corner_and_temperature():
    point = Point("ss", "high", -40.0, 1.32)
    near = {"net": 0.2}
    far = {"net": 0.9}
    for plausible in ({Point("ff", "low", -40.0, 1.2): far, Point("ss", "high", -40.0, 1.08): near},
                      {Point("ss", "high", -40.0, 1.08): near, Point("ff", "low", -40.0, 1.2): far}):
        assert passives.guide_for(point, plausible) is near
    assert passives.guide_for(point, {Point("ff", "low", -40.0, 1.2): far}) is far
    with pytest.raises(PassivesError, match="no plausible point"):
        passives.guide_for(point, {Point("ss", "high", 85.0, 1.32): near})


@pytest.mark.parametrize("nets, message", [({"vdd": 1.2}, "no net voltage"),
                                           ({"vdd": 1.2, "n1": float("nan")}, "n1 is nan")])
def test_raw_without_usable_nets_fails(nets, message):
    with pytest.raises(PassivesError, match=message):
        passives.node_voltages(FakeRaw(nets))


def test_deck_writes_the_operating_point_before_the_lets(kit, bench, cells):
    deck = passives.point_deck(kit, bench, cells, Point("tt", "nom", 27.0, 1.2))
    assert "\nop\nwrite deck.raw\n" in deck
    with pytest.raises(PassivesError, match="no operating point"):
        passives.point_deck(kit, bench.replace("\nop\n", "\ndc vdd 1 1.2 0.1\n"), cells, Point("tt", "nom", 27.0, 1.2))


def test_stray_files_in_the_run_folder_fail(kit, bench, cells, tmp_path):
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "notes.txt").write_text("kept\n")
    with pytest.raises(PassivesError, match="notes.txt"):
        passives.run_points(kit, bench, cells, [Point("tt", "nom", 27.0, 1.2)], tmp_path / "runs", 1)


# entry point

def test_study_of_a_netlist_without_xhigh_exits_non_zero(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    for name in passives.NETLISTS:
        (folder / name).write_text(f"* {name}\n{MIRROR}\n")
    assert cli.main(["study", "resistor-tc", "--out", str(tmp_path / "out"), "--netlists", str(folder),
                     "--bench", str(BENCH)]) != 0
    assert not (tmp_path / "out" / "report.json").exists()


def test_missing_netlists_exit_non_zero(tmp_path):
    assert cli.main(["crossings", "--out", str(tmp_path / "out"), "--netlists", str(tmp_path / "none"),
                     "--bench", str(BENCH)]) != 0


# ngspice runs

def test_card_tc_raises_the_current_at_85_c(kit, bench, cells, tmp_path):
    scale = passives.card_scale(kit.resistors(), "nom", 85.0)
    points = [Point("tt", "nom", 85.0, 1.2), Point("tt", "nom", 85.0, 1.2, scale, "card")]
    simulated, card = passives.run_points(kit, bench, cells, points, tmp_path / "runs", 2)
    # a shorter xhigh body lowers the core resistance by less than the factor, and the current follows it
    for before, after in zip(simulated.currents, card.currents):
        assert 1.0 < after / before < 1.0 / scale
    assert passives.inside_window(simulated.currents + card.currents)
    assert (simulated.run, card.run) == ("runs/run000", "runs/run001")


def test_a_failed_run_fails_the_lot(kit, bench, tmp_path):
    cells = "\n".join([".subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8", "Xcore VDD VSS IREF NCAS bias_core",
                       ".ends bias_tree"])
    with pytest.raises(spice.SpiceError):
        passives.run_points(kit, bench, cells, [Point("tt", "nom", 27.0, 1.2)], tmp_path / "runs", 1)


# corner composition against the kit's own passive corners at tt

@pytest.mark.parametrize("res, section", [("high", "hh"), ("low", "ll")])
def test_crossing_at_tt_is_the_kit_section(kit, res, section):
    assert spice.corner_lines(kit, "tt", res) == spice.continuous_lines(kit, section)


def test_crossing_of_another_process_keeps_its_fet_corner(kit):
    lines = spice.corner_lines(kit, "ss", "high")
    assert any(line.endswith('parameters_fet_ss.spice"') for line in lines)
    assert any(line.endswith('parameters_res_high.spice"') for line in lines)
    assert not any("_nom.spice" in line for line in lines)
