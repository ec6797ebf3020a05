import math
import re
from pathlib import Path

import pytest

from aqueduct import benches, netlist, spice, tables
from aqueduct.blocks import BiasTree
from aqueduct.devices import Resistor
from aqueduct.pdk import resistor_ohms

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "bias_tree.json"
BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def tree():
    if not SIZED.is_file():
        pytest.fail(f"{SIZED} is missing; run make views first")
    return BiasTree.load(SIZED)


# sized record

def test_record_holds_both_spreads_and_the_sigma_parts(tree):
    core = tree.core.predicted
    window = core["window"]
    for label in ("sim", "card"):
        assert window[label]["spread"] > 1.0
        assert window[label]["inside_window"] is True
    assert tree.predicted["spread_sim"] == window["sim"]["spread"]
    assert tree.predicted["spread_card"] == window["card"]["spread"]
    sigma = core["common_sigma"]
    assert set(sigma["parts_pct"]) == {"nmos_pair", "pmos_mirror", "pmos_copy", "resistor", "array_reference"}
    assert math.sqrt(sum(v**2 for v in sigma["parts_pct"].values())) == pytest.approx(sigma["sigma_pct"], rel=1e-9)
    assert sigma["sigma_pct"] <= sigma["bound_pct"]
    assert "res_generic_nd" in sigma["not_modelled"]["trim"]


def test_record_meets_headroom_and_startup(tree):
    core = tree.core.predicted
    # four process corners, two temperatures, three resistor corners, four modes
    assert len(core["headroom"]["by_case"]) == 96
    assert core["headroom"]["nominal_resistors"]["least_margin_v"] >= 0.05
    assert core["startup"]["sense_node_max_v"] < core["startup"]["off_limit_v"]
    assert core["startup"]["leak_max_a"] > core["startup"]["leak_min_a"] > 0


def test_headroom_rule_holds_at_the_resistor_crossings(tree):
    headroom = tree.core.predicted["headroom"]
    assert headroom["crossings_met"] is True
    assert headroom["least_margin_v"] >= headroom["rule_v"]


def test_segment_count_obeys_its_cap(tree):
    cap = tree.core.predicted["segment_cap"]
    assert tree.core.segments == max(1, min(cap["cap"], 8))


# netlists

def test_netlists_repeat_instances_and_carry_no_m(tree):
    text = netlist.bias_tree_netlist(tree)
    assert not re.search(r"\bm\s*=", text)
    assert len(re.findall(r"^Xm2_\d+ ", text, re.M)) == tree.core.k
    assert len(re.findall(r"^XR_\d+ ", text, re.M)) == tree.core.segments
    assert len(re.findall(r"^XC_\d+ ", text, re.M)) == tree.core.segments
    assert len(re.findall(r"^X[RC]_d[12] VSS VSS VSS ", text, re.M)) == 4


def test_sized_devices_lie_in_their_bins(kit, tree):
    for name in ("nmos", "ncas", "nbias", "pmos", "pcas", "pbias", "pdiode", "leaker", "leak_mirror", "sense",
                 "sense_cascode", "injector"):
        device = getattr(tree.core, name)
        kit.check_size(device.kind, device.w, device.l)


def test_card_tc_stretches_only_xhigh_bodies():
    xhigh = Resistor("segment", "res_xhigh_po", 1.41, 20.0)
    trim = Resistor("trim", "res_generic_nd", 1.0, 200.0)
    # 0.0592 + 19.9408 * 0.86152 = 17.23860
    assert netlist.resistor("r", xhigh, "a", "b", scale=0.86152).endswith("l=17.2386")
    assert netlist.resistor("t", trim, "a", "b", scale=0.86152).endswith("l=200")


def test_committed_benches_are_the_generated_ones():
    for name, deck in benches.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == deck(), name


# the dc bench against n UT ln(K) / R

def bench_deck(kit, tree, name: str, vdd: float) -> str:
    text = (ROOT / "benches" / name).read_text()
    title, body = text.split("\n", 1)
    return "\n".join([title, spice.library_line(kit, "tt"), ".temp 27", f".param vdd={vdd}",
                      netlist.bias_tree_netlist(tree), body])


def test_dc_bench_current_against_hand_calculation(kit, tree):
    figures = spice.run(bench_deck(kit, tree, "dc.sp", 1.2), expect=["iout_ua", "iq_ua"])
    currents = figures["iout_ua"]
    assert len(currents) == 8

    core = tree.core
    chain = resistor_ohms(kit, "res_xhigh_po", [(core.segment.w, core.segment.l)] * core.segments)
    trim = resistor_ohms(kit, "res_generic_nd", [(core.trim.w, core.trim.l)])
    ohms = sum(chain) + trim[0]
    # n from the table's gm/ID = 1 / (n UT) at M1's length in deep weak
    # inversion, the table's lowest density
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    table = tables.load_all(ROOT / "tables")["nfet_01v8_lvt"]
    gm_id = table.lookup("tt", 27, core.nmos.l, tables.densities()[0]).gm_id
    n = 1 / (thermal * gm_id)
    by_hand_ua = n * thermal * math.log(core.k) / ohms * 1e6
    assert 1.0 < n < 2.0
    for current in currents:
        assert current == pytest.approx(by_hand_ua, rel=0.2)


def test_line_bench_runs_at_tt(kit, tree):
    figures = spice.run(bench_deck(kit, tree, "line.sp", 1.2), expect=["regulation_pct_per_v"])
    assert 0 < figures["regulation_pct_per_v"][0] < 5
