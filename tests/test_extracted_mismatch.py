import math
from pathlib import Path

import numpy as np
import pytest

from aqueduct import cli, spice
from aqueduct.analysis import breakdown as bd
from aqueduct.analysis import montecarlo as mc
from aqueduct.analysis.bench_circuits import extracted_circuit, mirror_circuit
from aqueduct.analysis.circuit import CircuitError, Device, inventory, read_extracted
from aqueduct.pdk import COMBINED, FIXED_WIDTH_MODELS

CASES = Path(__file__).resolve().parent / "cases" / "extracted"
MIRROR = CASES / "mirror.spice"
SEGMENTS = CASES / "segments.spice"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def widths(kit):
    return kit.resistors().xhigh_widths


def garble(tmp_path: Path, case: Path, old: str, new: str) -> Path:
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


# reading

def test_mirror_reads_with_its_wiring(widths):
    circuit = extracted_circuit(mirror_circuit(5.0, 1.0), MIRROR, widths)
    assert "Cw0 IN OUT 2.1e-15" in circuit.cells.splitlines()
    assert "Xm1" not in circuit.cells
    devices = inventory(circuit.cells, circuit.copy(""))
    assert [device.path for device in devices] == ["xdut.x0", "xdut.x1"]
    assert [device.source for device in devices] == ["v.xdut.vg_0", "v.xdut.vg_1"]


def test_fixed_width_becomes_the_base_device(widths):
    cells = read_extracted(SEGMENTS, "segments", ["A", "B", "VSS"], widths).splitlines()
    assert "X0 A mid VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.91" in cells
    assert "X1 mid B VSS sky130_fd_pr__res_generic_nd w=1 l=32.465" in cells


def test_fixed_width_cell_and_base_device_agree(kit, widths, tmp_path):
    rewritten = read_extracted(SEGMENTS, "segments", ["A", "B", "VSS"], widths).splitlines()[1]
    cell = SEGMENTS.read_text().splitlines()[2]
    models = kit.root / COMBINED / FIXED_WIDTH_MODELS
    deck = ["* fixed-width cell against the base device", *bd.header(kit, "tt", 27.0), f'.include "{models}"', "Va a 0 1"]
    for tag, line in (("cell", cell), ("base", rewritten)):
        words = line.split()
        deck += [f"V{tag} a {tag}_a 0", " ".join([f"X{tag}", f"{tag}_a", "0", "0", *words[4:]])]
    deck += [".control", "op", "let cell = i(vcell)", "let base = i(vbase)", "print cell base", ".endc", ".end"]
    figures = spice.run_deck("\n".join(deck) + "\n", workdir=tmp_path).figures
    assert figures["cell"][0] > 0.0
    assert figures["base"][0] == pytest.approx(figures["cell"][0], rel=1e-9)


def test_missing_file_fails(widths, tmp_path):
    with pytest.raises(CircuitError, match="no extracted netlist"):
        extracted_circuit(mirror_circuit(5.0, 1.0), tmp_path / "mirror.spice", widths)


@pytest.mark.parametrize("old, new, words", [
    (".ends mirror\n", "", "not closed"),
    (".subckt mirror", ".subckt other", "not exactly mirror"),
    ("VDD IN OUT VSS", "VDD IN OUT", "ports"),
    ("Cw0 IN OUT 2.1e-15", "Cw0 IN OUT", "two nets and a value"),
    ("2.1e-15", "2.1x", "does not parse"),
    ("Cw0 IN OUT 2.1e-15", "R0 IN OUT 1k", "neither a kit device"),
    ("Cw0 IN OUT 2.1e-15", "X2 IN OUT VSS other", "not a kit device"),
    ("Cw0 IN OUT 2.1e-15", "+ w=5", "neither a kit device"),
    ("Cw0", "X0", "named twice"),
    ("X1 OUT IN", "X1 sg_0 IN", "clash"),
    ("* mirror: written for the tests in the form that Magic's extraction takes", "Vx IN 0 1", "outside mirror"),
])
def test_garbled_mirror_fails(widths, tmp_path, old, new, words):
    path = garble(tmp_path, MIRROR, old, new)
    with pytest.raises(CircuitError, match=words):
        extracted_circuit(mirror_circuit(5.0, 1.0), path, widths)


def test_empty_file_fails(widths, tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text("")
    with pytest.raises(CircuitError, match="subcircuits none"):
        extracted_circuit(mirror_circuit(5.0, 1.0), path, widths)


def test_wiring_alone_fails(widths, tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text("".join(line for line in MIRROR.read_text().splitlines(keepends=True) if not line.startswith("X")))
    with pytest.raises(CircuitError, match="no kit device"):
        extracted_circuit(mirror_circuit(5.0, 1.0), path, widths)


@pytest.mark.parametrize("value, good", [("1e-18", True), ("9.99e-10", True), ("1e-9", False), ("0", False),
                                         ("-2.1e-15", False)])
def test_wiring_capacitor_limits(widths, tmp_path, value, good):
    path = garble(tmp_path, MIRROR, "2.1e-15", value)
    if good:
        extracted_circuit(mirror_circuit(5.0, 1.0), path, widths)
    else:
        with pytest.raises(CircuitError, match="not a wiring capacitor"):
            extracted_circuit(mirror_circuit(5.0, 1.0), path, widths)


@pytest.mark.parametrize("old, new, words", [
    ("_0p69 l=", "_0p70 l=", "fixed widths"),
    ("_0p69 l=", "_0p69 w=0.69 l=", "given a width"),
])
def test_wrong_fixed_width_fails(widths, tmp_path, old, new, words):
    path = garble(tmp_path, SEGMENTS, old, new)
    with pytest.raises(CircuitError, match=words):
        read_extracted(path, "segments", ["A", "B", "VSS"], widths)


# the breakdown names every device

def test_resistor_without_a_model_fails(kit):
    known = Device("xdut.x1", "res_generic_nd", 1.0, 32.465, ("a", "b", "0"), "v.xdut.vr_1")
    assert math.isnan(bd.device_sigma(kit, known, {}))
    unknown = Device("xdut.x0", "res_xhigh_po_0p69", 0.69, 12.91, ("a", "b", "0"), "v.xdut.vr_0")
    with pytest.raises(bd.BreakdownError, match="res_xhigh_po_0p69"):
        bd.device_sigma(kit, unknown, {})


@pytest.fixture(scope="module")
def extracted_mirror(kit, widths, tmp_path_factory):
    circuit = extracted_circuit(mirror_circuit(5.0, 1.0), MIRROR, widths)
    return circuit, bd.run_breakdown(kit, circuit, folder=tmp_path_factory.mktemp("extracted"), jobs=2)


def test_breakdown_on_magic_names(kit, extracted_mirror):
    _, result = extracted_mirror
    output = result.operating["transistors"]["xdut.x1"]
    hand = 100.0 * output["gm"] / output["id"] * kit.pelgrom_sigma_v("nfet_01v8_lvt", 5.0, 1.0)
    shares = dict(zip((device.path for device in result.devices), result.relative()[0]))
    assert shares["xdut.x0"] == pytest.approx(hand, rel=0.03)
    assert shares["xdut.x1"] == pytest.approx(-hand, rel=0.03)


def test_monte_carlo_reads_back_magic_names(kit, extracted_mirror, tmp_path):
    circuit, nominal = extracted_mirror
    result = mc.run_monte_carlo(kit, circuit, samples=4, seed=7, temp=27.0, folder=tmp_path, jobs=2, chunk=2,
                                nominal=nominal)
    decks = sorted(tmp_path.rglob("deck.sp"))
    assert decks and all("Cw0 IN OUT 2.1e-15" in deck.read_text() for deck in decks)
    assert result.draws.shape == (4, 2)
    assert np.all(result.draws != 0.0) and len(set(result.draws.ravel())) == 8
    predicted = nominal.predict(result.draws)[:, 0]
    simulated = result.currents[:, 0] - nominal.currents[0]
    assert predicted == pytest.approx(simulated, rel=0.1, abs=2e-10)


# the command

@pytest.mark.parametrize("case", ["missing", "mirror"])
def test_command_refuses_a_bad_netlist(tmp_path, capsys, case):
    sized = ROOT / "build" / "bias_tree.json"
    if not sized.is_file():
        pytest.fail(f"{sized} is missing; run make views first")
    extracted = tmp_path / "bias_tree.spice" if case == "missing" else MIRROR
    code = cli.main(["mismatch", "--sized", str(sized), "--chunk", "1", "--extracted", str(extracted),
                     "--out", str(tmp_path / "out")])
    assert code == 1
    words = "no extracted netlist" if case == "missing" else "not exactly bias_tree"
    assert words in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# fingers taken together

def fingers_case(order: list[int]) -> tuple[bd.Breakdown, np.ndarray]:
    devices = [
        Device("xdut.x0", "nfet_01v8_lvt", 2.0, 1.0, ("xdut.a", "xdut.g", "xdut.s", "0"), "v.xdut.vg_0"),
        Device("xdut.x1", "nfet_01v8_lvt", 3.0, 1.0, ("xdut.s", "xdut.g", "xdut.a", "0"), "v.xdut.vg_1"),
        Device("xdut.x2", "nfet_01v8_lvt", 2.0, 2.0, ("xdut.a", "xdut.g", "xdut.s", "0"), "v.xdut.vg_2"),
        Device("xdut.x3", "pfet_01v8_lvt", 4.0, 1.0, ("xdut.b", "xdut.h", "vdd", "vdd"), "v.xdut.vg_3"),
    ]
    parts = np.array([3.0, -4.0, 1.0, 4.5])
    devices, parts = [devices[index] for index in order], parts[order]
    zeros = np.zeros((1, len(devices)))
    result = bd.Breakdown("case", 27.0, ("out1",), np.array([1e-6]), devices, zeros, np.ones(4), zeros,
                          np.full(4, 1e-3), {})
    return result, parts


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_fingers_on_the_same_nets_add_in_quadrature(order):
    from aqueduct.analysis.report import group_rows

    rows = group_rows(*fingers_case(order))
    assert [sorted(row["devices"]) for row in rows] == [["xdut.x0", "xdut.x1"], ["xdut.x3"], ["xdut.x2"]]
    assert rows[0]["share_pct"] == pytest.approx(5.0)
    assert rows[0]["w_um"] == pytest.approx(5.0)
    assert rows[1]["share_pct"] == pytest.approx(4.5)
