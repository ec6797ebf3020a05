import math
from pathlib import Path

import numpy as np
import pytest

from aqueduct.sizing import startup
from aqueduct.sizing.common import SizingError, resistor_line
from aqueduct.sizing.headroom import headroom_met, least_margin
from aqueduct.sizing.matching import rss, sigma_bound_pct, sigma_parts
from aqueduct.sizing.resistor import card_spread, choose_trim_fraction, segment_cap
from aqueduct.sizing.runner import implausible
from aqueduct.sizing.startup import leaker_currents, sense_width
from aqueduct.sizing.trust_region import most_least_margin


# shorted-segment cap

def test_segment_cap_at_the_review_point():
    # 1.414 uA at 85 C with no trim: eight segments give 1.616 uA, which is
    # over 1.6 but not 3 % over it, so seven is the cap; 1.414 / (6/7) = 1.650
    assert segment_cap(1.414, 0.0) == 7
    assert segment_cap(1.414, 0.0, margin=0.0) == 8


def test_segment_cap_with_trim_by_hand():
    # 1.36 uA: 1 - 1.36 / 1.648 = 0.17476, and 1 / 0.17476 = 5.72
    assert segment_cap(1.36, 0.0) == 5
    # a trim carrying 0.6 of R leaves 0.4 to short: 0.4 / 0.35073 = 1.14
    assert segment_cap(1.07, 0.6) == 1


@pytest.mark.parametrize("current, segments", [(0.824, 2), (0.8239, 1)])
def test_segment_cap_around_two(current, segments):
    # with half of R in each of two segments a short doubles the current: 0.824 * 2 = 1.648
    assert segment_cap(current, 0.0) == segments


def test_segment_cap_when_no_count_serves():
    assert segment_cap(0.5, 0.6) == 0


@pytest.mark.parametrize("current, fraction", [(0.0, 0.6), (-1.0, 0.2), (1.0, 1.0), (1.0, -0.1)])
def test_segment_cap_rejects_bad_input(current, fraction):
    with pytest.raises(ValueError):
        segment_cap(current, fraction)


# common-current sigma

def test_sigma_parts_by_hand():
    parts = sigma_parts(
        a_n=5.456e-3, a_p=10.89e-3, nmos_area=50.0, k=8, pmos_area=300.0, copy_area=300.0,
        ir_eff=0.054, gm_id_n=25.0, gm_id_p=20.0, resistor_pct=0.3, unit_pct=0.9,
    )
    # 5.456 mV * sqrt(1/50 + 1/400) = 0.8184 mV over 54 mV
    assert parts["nmos_pair"] == pytest.approx(1.5156, rel=1e-3)
    # 20 * 10.89 mV * sqrt(2/300) = 1.7783 %, over 25 * 0.054 = 1.35 for the loop
    assert parts["pmos_mirror"] == pytest.approx(1.3173, rel=1e-3)
    assert parts["pmos_copy"] == pytest.approx(1.7783, rel=1e-3)
    assert (parts["resistor"], parts["array_reference"]) == (0.3, 0.9)
    assert rss(parts) == pytest.approx(math.sqrt(1.5156**2 + 1.3173**2 + 1.7783**2 + 0.09 + 0.81), rel=1e-3)


def test_rss_rejects_nothing():
    with pytest.raises(ValueError):
        rss({})


@pytest.mark.parametrize("reverse", [False, True])
def test_sigma_bound_picks_tighter_temperature(reverse):
    extremes = {-40.0: (0.85, 0.95), 85.0: (1.0, 1.5)}
    if reverse:
        extremes = dict(reversed(list(extremes.items())))
    bound, temp = sigma_bound_pct(extremes)
    # 85 C: (1.6 / 1.5 - 1) / 3 = 2.22 %, against 9.80 % from the low side at -40 C
    assert temp == 85.0
    assert bound == pytest.approx(2.2222, rel=1e-3)


def test_sigma_bound_at_the_window_edge():
    bound, _ = sigma_bound_pct({27.0: (0.6, 1.0)})
    assert bound == pytest.approx(0.0, abs=1e-12)
    bound, _ = sigma_bound_pct({27.0: (0.599, 1.0)})
    assert bound < 0


@pytest.mark.parametrize("extremes", [{}, {27.0: (1.2, 1.0)}, {27.0: (0.0, 1.0)}])
def test_sigma_bound_rejects_bad_input(extremes):
    with pytest.raises(ValueError):
        sigma_bound_pct(extremes)


# window spread of a PTAT current

def test_card_spread_of_plain_xhigh_by_hand():
    # 358.15 / 0.8615 over 233.15 / 1.172: the card's TC alone gives 2.09, and 2.83
    # with the plus and minus 15 % corners
    xhigh = {-40.0: 1.172, 85.0: 0.8615}
    trim = {-40.0: 1.0, 85.0: 1.0}
    assert card_spread(0.0, xhigh, trim, {"nom": (1.0, 1.0)}) == pytest.approx(2.0898, rel=1e-3)
    corners = {"nom": (1.0, 1.0), "high": (1.15, 1.1), "low": (0.85, 0.9)}
    assert card_spread(0.0, xhigh, trim, corners) == pytest.approx(2.0898 * 1.15 / 0.85, rel=1e-3)


def test_trim_fraction_takes_least_spread():
    fraction, spreads = choose_trim_fraction(lambda x: (x - 0.35) ** 2 + 1.0)
    assert fraction == pytest.approx(0.35)
    assert min(spreads.values()) == spreads[fraction]
    assert max(spreads) == pytest.approx(0.6)


def test_trim_fraction_tie_goes_to_larger_fraction():
    fraction, _ = choose_trim_fraction(lambda x: 1.0)
    assert fraction == pytest.approx(0.6)


# start-up sense copy

@pytest.mark.parametrize("reverse", [False, True])
def test_sense_width_follows_largest_leak(reverse):
    leak = {"fs -40": 0.28e-9, "sf 85": 1.34e-6}
    capacity = {"fs -40": 0.2e-6, "sf 85": 0.4e-6}
    if reverse:
        leak, capacity = dict(reversed(list(leak.items()))), dict(reversed(list(capacity.items())))
    width, corner = sense_width(leak, capacity)
    assert corner == "sf 85"
    assert width == pytest.approx(2 * 1.34e-6 / 0.4e-6)


def test_sense_width_needs_the_same_corners():
    with pytest.raises(ValueError):
        sense_width({"tt 27": 1e-9}, {"ss 85": 1e-7})


# headroom

@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_both_orders(reverse):
    cases = {"sf -40": {"m2c": 0.062, "m1": 0.09}, "fs 85": {"m4c": 0.055, "m4": 0.07}}
    if reverse:
        cases = dict(reversed(list(cases.items())))
    assert least_margin(cases) == ("fs 85", "m4c", 0.055)


@pytest.mark.parametrize("value, met", [(0.0499, False), (0.0501, True), (0.05, True)])
def test_headroom_rule_around_50_mv(value, met):
    assert headroom_met({"ss -40": {"m1": 0.2, "m2c": value}}) is met


# headroom search

def test_linear_program_balances_two_margins_by_hand():
    # margins 0.02 + x and 0.10 - x, x within +-0.1: best x = 0.04, both 0.06
    offsets, least = most_least_margin([0.02, 0.10], [[1.0], [-1.0]], [(-0.1, 0.1)])
    assert offsets[0] == pytest.approx(0.04, abs=1e-9)
    assert least == pytest.approx(0.06, abs=1e-9)


def test_linear_program_stops_at_its_bound():
    offsets, least = most_least_margin([0.02, 0.10], [[1.0], [-1.0]], [(-0.1, 0.01)])
    assert offsets[0] == pytest.approx(0.01, abs=1e-9)
    assert least == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("base, gradients, bounds", [
    ([], [], [(-1.0, 1.0)]),
    ([0.1], [[1.0, 2.0]], [(-1.0, 1.0)]),
    ([0.1, 0.2], [[1.0]], [(-1.0, 1.0)]),
])
def test_linear_program_rejects_mismatched_input(base, gradients, bounds):
    with pytest.raises(ValueError):
        most_least_margin(base, gradients, bounds)


# plausibility of an operating point

def running(**changes):
    result = {"iout_ua": [0.98] * 8, "vsn_v": 0.02, "margins": {"margin_m1_v": 0.08, "margin_m4c_v": 0.06}}
    result.update(changes)
    return result


@pytest.mark.parametrize("result, flagged", [
    (running(), False),
    (running(iout_ua=[0.98] * 7 + [0.21]), False),
    (running(iout_ua=[0.98] * 7 + [0.19]), True),
    (running(iout_ua=[4.9] + [0.98] * 7), False),
    (running(iout_ua=[5.1] + [0.98] * 7), True),
    (running(vsn_v=0.099), False),
    (running(vsn_v=0.101), True),
    (running(margins={"margin_m2_v": -1.99}), False),
    (running(margins={"margin_m2_v": -42.95}), True),
])
def test_implausible_operating_points(result, flagged):
    assert bool(implausible(result)) is flagged


# start-up leaker

def leak_parts(kit):
    from aqueduct.devices import Mosfet, Resistor

    line = resistor_line(kit, "res_xhigh_po", startup.LEAK_RES_W, (20.0, 60.0))
    length = round(line.length(startup.LEAK_OHMS / startup.LEAK_SEGMENTS), 2)
    return {
        "leaker": Mosfet("leaker", "nfet_03v3_nvt", *startup.LEAKER),
        "leak_mirror": Mosfet("leak_mirror", "pfet_01v8_lvt", *startup.LEAK_MIRROR),
        "leak_res": Resistor("leak_res", "res_xhigh_po", startup.LEAK_RES_W, length),
        "leak_segments": startup.LEAK_SEGMENTS,
    }


def test_leaker_current_against_the_native_alone(kit, tmp_path):
    from aqueduct import spice
    from aqueduct.pdk import resistor_ohms

    parts = leak_parts(kit)
    found = leaker_currents(kit, parts, 4, tmp_path / "leak")
    low, high = found["tt 27"]
    assert 0 < low < high < 1.25 * low

    # second simulation in two parts: the native alone swept in its source
    # voltage, solved against the chain as the kit reads it, then the PMOS
    # mirror fed that current, its copy into the sense node held at VSS
    res = parts["leak_res"]
    ohms = sum(resistor_ohms(kit, "res_xhigh_po", [(res.w, res.l)] * parts["leak_segments"]))
    assert ohms == pytest.approx(1e6, rel=0.01)
    leaker, mirror = parts["leaker"], parts["leak_mirror"]
    native = "\n".join([
        "* native leaker against its source voltage",
        *spice.continuous_lines(kit, "tt"),
        "Vd d 0 0.9",
        "Vs s 0 0",
        f"Xlk d 0 s 0 sky130_fd_pr__nfet_03v3_nvt w={leaker.w:g} l={leaker.l:g}",
        ".control", "dc vs 0 0.3 0.002", "let alone = -i(vd)", "write deck.raw alone", ".endc", ".end",
    ])
    # spicelib names a current vector i(...) and the sweep v(v-sweep)
    run = spice.run_deck(native, workdir=tmp_path / "native", raw=True, raw_expect=["i(alone)", "v(v-sweep)"])
    swept = np.real(run.raw.get_trace("i(alone)").get_wave())
    volts = np.real(run.raw.get_trace("v(v-sweep)").get_wave())
    # the current falls with the source voltage while V / R rises, so one crossing
    gap = swept - volts / ohms
    assert gap[0] > 0 > gap[-1]
    index = int(np.argmax(gap < 0))
    share = gap[index - 1] / (gap[index - 1] - gap[index])
    current = float(np.interp(volts[index - 1] + share * (volts[index] - volts[index - 1]), volts, swept))

    copied = "\n".join([
        "* leaker mirror fed the native's current",
        *spice.continuous_lines(kit, "tt"),
        "Vdd vdd 0 1.32",
        f"Iin lp 0 {current:.6g}",
        f"Xlkp lp lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={mirror.w:g} l={mirror.l:g}",
        f"Xlko sn lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={mirror.w:g} l={mirror.l:g}",
        "Vsn sn 0 0",
        ".control", "op", "let pull = i(vsn)", "print pull", ".endc", ".end",
    ])
    pull = spice.run(copied, workdir=tmp_path / "mirror", expect=["pull"])["pull"][0]
    assert pull == pytest.approx(high, rel=0.05)
    # the native is weakest at fs -40 C and strongest with fast PMOS copies, hot
    lows = {corner: values[0] for corner, values in found.items()}
    highs = {corner: values[1] for corner, values in found.items()}
    assert min(lows, key=lows.get) == "fs -40"
    assert max(highs, key=highs.get) in {"ff 85", "sf 85"}


@pytest.mark.parametrize("low, high", [(-1e-12, 1e-7), (1e-8, 1.01e-5), (0.0, 1e-7), (1e-8, float("nan"))])
def test_leaker_current_out_of_range_fails(kit, tmp_path, monkeypatch, low, high):
    def fake(decks, **_):
        return [startup.spice.Run(tmp_path, {"leak_low": [low], "leak_high": [high]}, None) for _ in decks]

    monkeypatch.setattr(startup.spice, "run_many", fake)
    with pytest.raises(SizingError, match="leaker current"):
        leaker_currents(kit, leak_parts(kit), 1, tmp_path)


def test_corner_labels_keep_the_nominal_form():
    from aqueduct.sizing.runner import CROSSED_CORNERS, PROCESS_CORNERS, Corner

    assert Corner("ss", -40.0).label == "ss -40"
    assert Corner("ss", -40.0, "high").label == "ss res high -40"
    assert CROSSED_CORNERS[:len(PROCESS_CORNERS)] == PROCESS_CORNERS
    assert len(set(CROSSED_CORNERS)) == 24


def test_card_scale_takes_the_corner_sheet(kit):
    from aqueduct.pdk import KitError
    from aqueduct.sizing.runner import Corner, card_scale

    data = kit.resistors()
    sheets = data.sheets["res_xhigh_po"]
    assert card_scale(data, Corner("ss", -40.0)) == data.card_tc("res_xhigh_po", -40.0)
    assert card_scale(data, Corner("ss", -40.0, "high")) == data.card_tc("res_xhigh_po", -40.0, sheets.high)
    assert card_scale(data, Corner("ff", 85.0, "low")) == data.card_tc("res_xhigh_po", 85.0, sheets.low)
    # tc1 grows in size with the sheet resistance, so the high sheet rises more when cold
    assert card_scale(data, Corner("ss", -40.0, "high")) > card_scale(data, Corner("ss", -40.0))
    with pytest.raises(KitError, match="mid"):
        card_scale(data, Corner("ss", -40.0, "mid"))


# the sizer's tables and its cost

@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_sizer_stops_on_a_missing_or_garbled_table(kit, tmp_path, damage):
    import shutil

    from aqueduct import spice
    from aqueduct.sizing import size_bias_tree
    from aqueduct.tables import TableError

    root = Path(__file__).resolve().parents[1] / "tables"
    for table in root.glob("*.csv"):
        shutil.copy(table, tmp_path / table.name)
    target = tmp_path / "pfet_01v8_lvt.csv"
    if damage == "missing":
        target.unlink()
    else:
        lines = target.read_text().splitlines()
        lines[5] = lines[5].replace(",", ",x", 1)
        target.write_text("\n".join(lines) + "\n")
    before = spice.decks_run()
    with pytest.raises(TableError):
        size_bias_tree(kit, tmp_path, log=lambda _: None)
    assert spice.decks_run() == before


def test_sized_tree_counts_its_decks_by_stage(sized_tree):
    from aqueduct.sizing.cost import MOST_DECKS

    cost = sized_tree.core.predicted["cost"]
    assert cost["decks"] == sum(entry["decks"] for entry in cost["stages"].values())
    assert {"mirror_array", "startup", "resistance", "headroom", "window", "bypass"} <= set(cost["stages"])
    assert all(entry["cpu_s"] >= 0 for entry in cost["stages"].values())
    assert cost["decks"] <= MOST_DECKS


def test_sized_tree_headroom_search_converged(sized_tree):
    record = sized_tree.core.predicted["headroom"]
    assert record["cases"] == 96
    assert record["least_margin_v"] >= record["rule_v"]
    assert all(value >= record["rule_v"] for _, value in record["by_case"].values())
