import math
import os
from pathlib import Path

import pytest

from aqueduct import benches, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLY_FIGURES = ("sens_1mhz_pct_per_v", "sens_10mhz_pct_per_v")
SUPPLY_PRINT = "print " + " ".join(SUPPLY_FIGURES)
JOBS = min(4, len(os.sched_getaffinity(0)))

# output 4 of sinks.spice, the largest capacitance for its current
WORST_FARADS = 30e-15
WORST_AMPS = 1.25e-6


def tt_deck(kit, deck: str, cells: str, temp: float = 27) -> str:
    return spice.bench_at_corner(kit, deck, cells, "tt", temp, 1.2)


def before_end(deck: str, lines: list[str]) -> str:
    assert deck.count("\n.endc\n") == 1
    return deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def case(name: str) -> str:
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def schematic(sized_tree):
    return netlist.bias_tree_netlist(sized_tree)


def test_decks_drive_the_supply_and_read_only_ports():
    supply, drift = benches.supply_deck(), benches.drift_deck()
    assert "\nVdd vdd 0 dc {vdd} ac 1\n" in supply
    assert "\nac dec 1 1meg 10meg\n" in supply
    assert "\nVdd vdd 0 {vdd}\n" in drift
    temperatures = "\nforeach temperature " + " ".join(str(t) for t in benches.drift_temperatures()) + "\n"
    assert temperatures in drift and " -40 " in temperatures and " 27 " in temperatures and temperatures.endswith(" 125\n")
    assert "\n  option temp=$temperature\n  op\n" in drift
    for deck in (supply, drift):
        assert "xdut." not in deck.lower() and "@" not in deck


# supply: capacitive sinks, whose ripple current is 2 pi f C per volt

@pytest.fixture(scope="module")
def sink_figures(kit):
    return spice.run(tt_deck(kit, benches.supply_deck(), case("supply/sinks.spice")), expect=SUPPLY_FIGURES)


@pytest.mark.parametrize("figure, hertz", [("sens_1mhz_pct_per_v", 1e6), ("sens_10mhz_pct_per_v", 1e7)])
def test_supply_figure_against_hand_calculation(sink_figures, figure, hertz):
    expected = 100 * 2 * math.pi * hertz * WORST_FARADS / WORST_AMPS
    assert sink_figures[figure] == pytest.approx([expected], rel=0.05)


# drift against separate operating points at its ends and at 27 C

@pytest.mark.parametrize("name, rising", [("rising.spice", True), ("falling.spice", False)])
def test_drift_figure_against_separate_operating_points(kit, tmp_path, name, rising):
    cells = case(f"drift/{name}")
    temperatures = (benches.DRIFT_COLD, benches.DRIFT_ROOM, benches.DRIFT_HOT)
    decks = [tt_deck(kit, benches.drift_deck(), cells)]
    decks += [tt_deck(kit, benches.dc_deck(), cells, temp) for temp in temperatures]
    runs = spice.run_many(decks, folder=tmp_path, jobs=JOBS,
                          expect_each=[["drift_pct"]] + [["iout_ua"]] * len(temperatures))
    cold, room, hot = (run.figures["iout_ua"] for run in runs[1:])
    assert all((high > low) == rising for low, high in zip(cold, hot))

    drifts = [100 * (max(points) - min(points)) / points[1] for points in zip(cold, room, hot)]
    assert drifts.index(max(drifts)) == 3
    assert runs[0].figures["drift_pct"] == pytest.approx([max(drifts)], rel=1e-4)


# missing or garbled figures

def test_supply_run_without_its_figures_fails(kit, tmp_path):
    deck = tt_deck(kit, benches.supply_deck(), case("supply/sinks.spice"))
    deck = deck.replace(SUPPLY_PRINT + "\n", "")
    assert SUPPLY_PRINT not in deck
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.run(deck, workdir=tmp_path, expect=SUPPLY_FIGURES)


def test_supply_figure_left_complex_fails(kit, tmp_path):
    # an ac vector prints as a real and imaginary pair
    deck = before_end(benches.supply_deck(), ["let sens_1mhz_pct_per_v = i(vm4)[0]", "print sens_1mhz_pct_per_v"])
    with pytest.raises(spice.SpiceError, match="does not parse"):
        spice.run(tt_deck(kit, deck, case("supply/sinks.spice")), workdir=tmp_path, expect=SUPPLY_FIGURES)


@pytest.mark.parametrize("line", ["drift_pct = nan", "drift_pct = inf", "drift_pct = 1.98e+01,2.0e-01", "drift_pct ="])
def test_garbled_figure_line_fails(line):
    with pytest.raises(spice.SpiceError, match="does not parse"):
        spice.parse_figures(line)


# the block at tt, 27 C, 1.2 V

@pytest.fixture(scope="module")
def block_runs(kit, schematic, tmp_path_factory):
    supply = before_end(benches.supply_deck(), [
        "let points = length(frequency)", "let first_hz = real(frequency[0])", "let second_hz = real(frequency[1])",
        "print points first_hz second_hz",
    ])
    drift = before_end(benches.drift_deck(), [
        "let cold_ua = $low1 * 1e6", "let hot_ua = i(vm1) * 1e6", "print cold_ua hot_ua",
    ])
    decks = [tt_deck(kit, supply, schematic), tt_deck(kit, drift, schematic)]
    decks += [tt_deck(kit, benches.dc_deck(), schematic, temp) for temp in (benches.DRIFT_COLD, benches.DRIFT_HOT)]
    runs = spice.run_many(decks, folder=tmp_path_factory.mktemp("block"), jobs=JOBS, expect_each=[
        [*SUPPLY_FIGURES, "points", "first_hz", "second_hz"], ["drift_pct", "cold_ua", "hot_ua"], ["iout_ua"], ["iout_ua"],
    ])
    return [run.figures for run in runs]


def test_decks_on_the_block(block_runs):
    supply, drift, cold, hot = block_runs
    assert supply["points"] == [2]
    assert supply["first_hz"] == pytest.approx([1e6], rel=1e-12)
    assert supply["second_hz"] == pytest.approx([1e7], rel=1e-12)
    for figure in (*SUPPLY_FIGURES, "drift_pct"):
        values = supply.get(figure) or drift[figure]
        assert len(values) == 1 and math.isfinite(values[0]) and 0 < values[0] < 1000, figure

    # an operating point at each temperature heats the kit's devices as a
    # .temp run does; the current rises with temperature, so its least is the
    # coldest, and the last point of the loop is the hottest
    assert abs(hot["iout_ua"][0] / cold["iout_ua"][0] - 1) > 0.01
    assert drift["cold_ua"] == pytest.approx([cold["iout_ua"][0]], rel=1e-3)
    assert drift["hot_ua"] == pytest.approx([hot["iout_ua"][0]], rel=1e-3)


@pytest.mark.xfail(reason="on the sizing of the converged headroom search, with every point source-stepped from "
                          "zero, the loop reads 0.897448 uA at -40 C against 0.897402 uA from a separate operating "
                          "point, 5e-5 apart, under ngspice's default reltol of 1e-3", strict=False)
def test_drift_loop_ends_agree_with_fresh_points_to_five_digits(block_runs):
    _, drift, cold, hot = block_runs
    assert drift["cold_ua"] == pytest.approx([cold["iout_ua"][0]], rel=1e-5)
    assert drift["hot_ua"] == pytest.approx([hot["iout_ua"][0]], rel=1e-5)
