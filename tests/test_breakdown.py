import math
from pathlib import Path

import numpy as np
import pytest

from aqueduct import spice
from aqueduct.analysis import breakdown as bd
from aqueduct.analysis.bench_circuits import mirror_circuit, tree_circuit
from aqueduct.analysis.circuit import CircuitError, Device, inventory
from aqueduct.blocks import BiasTree
from aqueduct.netlist import sensitivity_view

SIZED = Path("build/bias_tree.json")
MIRROR_W, MIRROR_L = 5.0, 1.0


# sensitivity view

def test_view_inserts_gate_and_segment_sources():
    text = "\n".join([
        ".subckt cell A B VSS",
        "Xm1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1",
        "Xr1 A B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10",
        "Xsub A B VSS other",
        "R9 A B 1k",
        ".ends cell",
    ])
    view = sensitivity_view(text).splitlines()
    assert "Vg_m1 sg_m1 B 0" in view
    assert "Xm1 A sg_m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1" in view
    assert "Vr_r1 A sr_r1 0" in view
    assert "Xr1 sr_r1 B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10" in view
    assert "Xsub A B VSS other" in view and "R9 A B 1k" in view


# device inventory

CELLS = "\n".join([
    ".subckt inner D G S",
    "Xm1 D G S S sky130_fd_pr__pfet_01v8_lvt w=4 l=2",
    "Xr1 S mid S sky130_fd_pr__res_xhigh_po w=1.41 l=10",
    ".ends inner",
    ".subckt outer VDD OUT",
    "Xa OUT gate VDD inner",
    ".ends outer",
])


def test_inventory_paths_and_nets():
    devices = inventory(CELLS, ["Xtop vdd o1 outer"])
    assert [device.path for device in devices] == ["xtop.xa.xm1", "xtop.xa.xr1"]
    assert devices[0].nets == ("o1", "xtop.gate", "vdd", "vdd")
    assert devices[0].source == "v.xtop.xa.vg_m1"
    assert devices[1].nets == ("vdd", "xtop.xa.mid", "vdd")
    assert devices[1].source == "v.xtop.xa.vr_r1"
    assert (devices[0].w, devices[0].l) == (4.0, 2.0)


@pytest.mark.parametrize("top, words", [
    (["Xtop vdd o1 nocell"], "no subcircuit nocell"),
    (["Xtop vdd outer"], "takes 2 nets"),
    (["Xm vdd g 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1"], "4 terminals"),
    (["Xm vdd g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1u2 l=1"], "does not parse"),
    (["Xm vdd g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1"], "no W or L"),
    (["R1 a b 1k"], "no kit device"),
])
def test_inventory_refuses(top, words):
    with pytest.raises(CircuitError, match=words):
        inventory(CELLS, top)


def test_inventory_refuses_an_open_subcircuit():
    with pytest.raises(CircuitError, match="not closed"):
        inventory(".subckt cell A\nXm1 A A 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", ["X1 a cell"])


# scale deck figures

def test_scales_of_on_and_off_transistors():
    figures = {"gu0": [2e-6], "gd0": [1e-6], "tu0": [0.9e-6], "td0": [1.8e-6],
               "gu1": [-1.2e-12], "gd1": [-1.2e-12], "tu1": [-1.2e-12], "td1": [-1.2e-12]}
    scales = bd.read_scales(figures, [0, 1])
    assert scales[0] == pytest.approx(0.9)
    assert math.isnan(scales[1])


def test_scale_of_a_transistor_deaf_to_its_gate_fails():
    figures = {"gu0": [1e-6], "gd0": [1e-6], "tu0": [0.9e-6], "td0": [1.1e-6]}
    with pytest.raises(bd.BreakdownError, match="not to its gate"):
        bd.read_scales(figures, [0])


def test_scale_figure_missing_fails():
    with pytest.raises(bd.BreakdownError, match="td0"):
        bd.read_scales({"gu0": [2e-6], "gd0": [1e-6], "tu0": [0.9e-6]}, [0])


# the two-transistor mirror against a hand calculation

@pytest.fixture(scope="module")
def mirror(kit, tmp_path_factory):
    circuit = mirror_circuit(MIRROR_W, MIRROR_L)
    return circuit, bd.run_breakdown(kit, circuit, folder=tmp_path_factory.mktemp("mirror"), jobs=2)


def test_mirror_against_hand_calculation(kit, mirror):
    _, result = mirror
    output = result.operating["transistors"]["xdut.xm2"]
    sigma_vt = kit.pelgrom_sigma_v("nfet_01v8_lvt", MIRROR_W, MIRROR_L)
    hand = 100.0 * output["gm"] / output["id"] * sigma_vt
    shares = dict(zip((device.path for device in result.devices), result.relative()[0]))
    # a higher threshold in the diode lifts the shared gate and the output; in the copy it lowers the output
    assert shares["xdut.xm1"] == pytest.approx(hand, rel=0.03)
    assert shares["xdut.xm2"] == pytest.approx(-hand, rel=0.03)
    assert result.total_pct()[0] == pytest.approx(math.sqrt(2) * hand, rel=0.03)


def test_nfet_scale_is_near_one(mirror):
    _, result = mirror
    assert result.scale == pytest.approx([0.99, 0.99], abs=0.02)


def test_missing_inserted_source_fails(kit, mirror, tmp_path):
    circuit, result = mirror
    run = spice.run_deck(bd.sens_deck(kit, circuit, "out", 27.0), workdir=tmp_path, raw=True,
                         allow=bd.SENS_NOISE)
    assert bd.read_sensitivities(run.raw, result.devices) == pytest.approx(result.sensitivity[0])
    extra = Device("xdut.xm3", "nfet_01v8_lvt", 1.0, 1.0, ("a", "b", "0", "0"), "v.xdut.vg_m3")
    with pytest.raises(bd.BreakdownError, match="vg_m3"):
        bd.read_sensitivities(run.raw, result.devices + [extra])


def test_real_error_in_sens_deck_fails(kit, tmp_path):
    # a size outside every bin exits with code 1, unlike the W and L lines of a good run
    deck = bd.sens_deck(kit, mirror_circuit(1.0, 25.0), "out", 27.0)
    with pytest.raises(spice.SpiceError, match="exited with code 1"):
        spice.run_deck(deck, workdir=tmp_path, raw=True, allow=bd.SENS_NOISE)


# one tree device against a finite difference of its delvto

@pytest.fixture(scope="module")
def tree_breakdown(kit, tmp_path_factory):
    circuit = tree_circuit(BiasTree.load(SIZED))
    return circuit, bd.run_breakdown(kit, circuit, folder=tmp_path_factory.mktemp("tree"), jobs=2)


def test_pmos_share_against_delvto_difference(kit, tree_breakdown, tmp_path):
    circuit, result = tree_breakdown
    paths = [device.path for device in result.devices]
    index = paths.index("xdut.xcore.xm4")
    device = result.devices[index]
    nominal = result.operating["transistors"][device.path]["delvto"]
    lines = [
        "* delvto step of one device", *bd.header(kit, "tt", 27.0), circuit.cells, *circuit.shared,
        *circuit.copy(""), ".control",
    ]
    for name, step in (("up", 1e-3), ("down", -1e-3)):
        lines += [f"alter {device.parameter('delvto')} = {nominal + step:.12g}", "op",
                  f"let {name} = i({circuit.probe('', 'out1')})", f"print {name}"]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines), workdir=tmp_path, expect=["up", "down"])
    difference = (figures["up"][0] - figures["down"][0]) / 2e-3
    assert result.gain[0, index] == pytest.approx(difference, rel=0.05)
    # the pfet's gate source is not a threshold shift: without the scale it would read over 10 % high
    assert 0.8 < result.scale[index] < 0.95


def test_tree_lists_the_trims_as_not_modelled(tree_breakdown):
    _, result = tree_breakdown
    trims = [device.path for device in result.devices if device.kind == "res_generic_nd"]
    assert trims
    for path in trims:
        index = [device.path for device in result.devices].index(path)
        assert np.isnan(result.sigma[index])
        assert np.isnan(result.relative()[0, index])
        assert result.per_unit()[0, index] != 0.0
