import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from aqueduct import spice
from aqueduct.pdk import DEVICES, Kit, KitError, resistor_ohms
from aqueduct.spice import SpiceError

SMALL_KIT = Path(__file__).parent / "cases" / "pdk"
COMBINED = Path("libs.tech", "combined")
KIT_FILES = ("sky130.lib.spice", "continuous/models_global.spice", "continuous/models_fet.spice")
STEP = 0.001

# lowest lmin, one inner edge and highest lmax, in um
EDGES = {
    "nfet_01v8_lvt": (0.15, 1.0, 20.2),
    "pfet_01v8_lvt": (0.35, 1.0, 20.2),
    "nfet_03v3_nvt": (0.5, 0.6, 0.908),
}


@pytest.fixture(scope="module")
def small_kit():
    return Kit.load(SMALL_KIT, "sky130A")


def copy_kit(kit, destination, name, edit):
    for part in KIT_FILES:
        target = destination / "sky130A" / COMBINED / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if Path(part).name != name:
            shutil.copyfile(kit.root / COMBINED / part, target)
        elif edit is not None:
            target.write_text(edit((kit.root / COMBINED / part).read_text()))
    return destination


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    return edit


def drop_line(name):
    def edit(text):
        edited, count = re.subn(rf"^\+ {name} =.*\n", "", text, flags=re.M)
        assert count == 1
        return edited
    return edit


# constants

@pytest.mark.parametrize("device, value", [
    ("nfet_01v8_lvt", 5.456e-3),
    ("pfet_01v8_lvt", 1.089e-2),
    ("nfet_03v3_nvt", 6.0e-3),
])
def test_threshold_mismatch_constant(kit, device, value):
    assert kit.mismatch[device] == value


def test_resistor_mismatch_constants(kit):
    assert kit.res_body == 4.64e-2
    assert kit.res_head == 6.3e-2


def test_constant_name_follows_subcircuit(kit, tmp_path):
    edit = replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat", "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    copy = Kit.load(copy_kit(kit, tmp_path, "models_fet.spice", edit), "sky130A")
    assert copy.mismatch["nfet_03v3_nvt"] == 3.356e-3


def test_commented_reference_ignored(small_kit):
    assert small_kit.mismatch == {"nfet_01v8_lvt": 1e-3, "pfet_01v8_lvt": 2e-3, "nfet_03v3_nvt": 3e-3}
    assert (small_kit.res_body, small_kit.res_head) == (4e-2, 5e-2)


# broken kits

@pytest.mark.parametrize("name, edit", [
    ("models_global.spice", replace("5.456e-03", "5.4x6e-03")),
    ("models_global.spice", replace("5.456e-03", "5.4 56e-03")),
    ("models_global.spice", replace("6.300e-02", "")),
    ("models_global.spice", drop_line("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")),
    ("models_global.spice", drop_line("sw_mm_sky130_fd_pr__res_xhigh_po")),
    ("models_global.spice", None),
    ("models_fet.spice", None),
    ("sky130.lib.spice", None),
    ("models_fet.spice", replace("lmax = 9.079999999999999E-7", "lmax = 9.07x9E-7")),
    ("models_fet.spice", replace("d g s b ntvnative_model l =", "d g s b nomodel l =")),
    ("models_fet.spice", replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat*", "0*")),
    ("models_fet.spice", replace(".subckt  sky130_fd_pr__pfet_01v8_lvt ", ".subckt  nokit_pfet ")),
], ids=[
    "garbled constant", "split constant", "empty constant", "constant line deleted",
    "resistor line deleted", "no models_global", "no models_fet", "no library",
    "garbled lmax", "native without bins", "native without constant", "pfet subcircuit missing",
])
def test_broken_copy_fails(kit, tmp_path, name, edit):
    root = copy_kit(kit, tmp_path, name, edit)
    with pytest.raises(KitError):
        Kit.load(root, "sky130A")


def test_unknown_kit_name_fails(kit):
    with pytest.raises(KitError, match="nokit"):
        Kit.load(kit.root.parent, "nokit")


def test_kit_location_from_environment(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(SMALL_KIT))
    monkeypatch.delenv("PDK", raising=False)
    assert Kit.load().mismatch["nfet_01v8_lvt"] == 1e-3

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.load()


# bins

def test_outer_edges_read_from_kit(kit):
    for device, (low, inner, high) in EDGES.items():
        bins = kit.bins[device]
        assert min(b.lmin for b in bins) == low
        assert max(b.lmax for b in bins) == high
        assert inner in {b.lmin for b in bins}


LENGTH_CASES = [
    (device, l, inside)
    for device, (low, inner, high) in EDGES.items()
    for l, inside in (
        (low - STEP, False), (low, True), (inner - STEP, True), (inner, True),
        (high - STEP, True), (high, False), (high + STEP, False),
    )
]


@pytest.mark.parametrize("device, l, inside", LENGTH_CASES)
def test_length_against_bins(kit, device, l, inside):
    if inside:
        kit.bin_for(device, 5, l)
    else:
        with pytest.raises(KitError):
            kit.bin_for(device, 5, l)


@pytest.mark.parametrize("device", DEVICES)
def test_inner_edge_changes_bin(kit, device):
    inner = EDGES[device][1]
    assert kit.bin_for(device, 5, inner - STEP).lmax == inner
    assert kit.bin_for(device, 5, inner).lmin == inner


@pytest.mark.parametrize("device", DEVICES)
def test_width_under_smallest_wmin(kit, device):
    inner = EDGES[device][1]
    wmin = min(b.wmin for b in kit.bins[device])
    assert wmin == 0.42
    kit.bin_for(device, wmin, inner)
    with pytest.raises(KitError):
        kit.bin_for(device, wmin - STEP, inner)


def test_width_bins_depend_on_length(small_kit):
    small_kit.bin_for("nfet_01v8_lvt", 1 - STEP, 0.5)
    small_kit.bin_for("nfet_01v8_lvt", 2, 0.5)
    small_kit.bin_for("nfet_01v8_lvt", 7, 0.5)
    small_kit.bin_for("nfet_01v8_lvt", 0.5, 2)
    for w, l in ((1.5, 0.5), (0.45, 2), (7, 2)):
        with pytest.raises(KitError):
            small_kit.bin_for("nfet_01v8_lvt", w, l)


def test_unknown_device_fails(kit):
    with pytest.raises(KitError, match="nokit_fet"):
        kit.bin_for("nokit_fet", 5, 1)


# project rule on pfet length

def test_pfet_minimum_length(kit):
    kit.check_size("pfet_01v8_lvt", 5, 0.35)
    with pytest.raises(KitError):
        kit.check_size("pfet_01v8_lvt", 5, 0.34)


def test_pfet_minimum_length_inside_a_bin(small_kit):
    assert small_kit.bin_for("pfet_01v8_lvt", 5, 0.34).lmin == 0.15
    small_kit.check_size("pfet_01v8_lvt", 5, 0.35)
    with pytest.raises(KitError, match="minimum"):
        small_kit.check_size("pfet_01v8_lvt", 5, 0.34)
    small_kit.check_size("nfet_01v8_lvt", 5, 0.34)


# pelgrom

def test_pelgrom_sigma_hand_value(kit):
    assert kit.pelgrom_sigma_v("nfet_01v8_lvt", 5, 1) == pytest.approx(2.440e-3, abs=0.5e-6)


@pytest.mark.parametrize("device, w, l", [("nokit_fet", 5, 1), ("nfet_01v8_lvt", 0, 1), ("nfet_01v8_lvt", 5, -1)])
def test_pelgrom_sigma_refuses_bad_input(kit, device, w, l):
    with pytest.raises(KitError):
        kit.pelgrom_sigma_v(device, w, l)


# agreement with ngspice

def edge_deck(kit, device, w, l):
    return "\n".join([
        f"* bin edge of {device}",
        spice.library_line(kit, "tt"),
        f"xdut d g 0 0 sky130_fd_pr__{device} w={w} l={l}",
        "vd d 0 0.5",
        "vg g 0 0.5",
        ".control",
        "op",
        "let id = -i(vd)",
        "print id",
        ".endc",
        ".end",
    ])


def test_ngspice_takes_every_size_the_kit_reader_takes(kit):
    # ngspice, as the project's runner sets it up, still takes a native device
    # up to about 0.1 % past its last lmax, so the reader is the stricter of the
    # two at the edge itself and both refuse a size 2 nm further out
    device = "nfet_03v3_nvt"
    low, _, high = EDGES[device]
    for l in (low, high - STEP):
        kit.bin_for(device, 5, l)
        assert spice.run(edge_deck(kit, device, 5, l), expect=["id"])["id"][0] > 0
    with pytest.raises(KitError):
        kit.bin_for(device, 5, high)
    with pytest.raises(KitError):
        kit.bin_for(device, 5, high + 2 * STEP)
    with pytest.raises(SpiceError, match="valid modelname"):
        spice.run(edge_deck(kit, device, 5, high + 2 * STEP), expect=["id"])


# resistor decks

def whole_library(kit, section):
    return [spice.library_line(kit, section)]


@pytest.mark.parametrize("device, w, l, section, temp_c", [
    ("res_xhigh_po", 1.41, 20, "tt", 27),
    ("res_generic_nd", 1, 20, "hh", 85),
])
def test_resistor_value_as_with_whole_library(kit, monkeypatch, device, w, l, section, temp_c):
    decks = []
    run = spice.run
    monkeypatch.setattr(spice, "run", lambda deck, **options: decks.append(deck) or run(deck, **options))
    continuous = resistor_ohms(kit, device, [(w, l)], section, temp_c)
    monkeypatch.setattr(spice, "continuous_lines", whole_library)
    whole = resistor_ohms(kit, device, [(w, l)], section, temp_c)

    assert ".lib " not in decks[0] and "/continuous/models_resistors.spice" in decks[0]
    assert spice.library_line(kit, section) in decks[1].splitlines()
    assert continuous[0] == pytest.approx(whole[0], rel=1e-9)


def test_resistor_section_without_its_own_end_fails(kit, tmp_path, monkeypatch):
    # the kit reader takes a bare .endl, the continuous reader wants the name
    combined = tmp_path / "sky130A" / COMBINED
    combined.mkdir(parents=True)
    for folder in ("continuous", "rescap"):
        (combined / folder).symlink_to(kit.root / COMBINED / folder)
    text = kit.library.read_text()
    assert text.count(".endl tt\n") == 1
    (combined / "sky130.lib.spice").write_text(text.replace(".endl tt\n", ".endl\n"))
    copy = dataclasses.replace(kit, root=tmp_path / "sky130A")

    monkeypatch.setattr(spice, "run", None)
    with pytest.raises(SpiceError, match="no section 'tt'"):
        resistor_ohms(copy, "res_xhigh_po", [(1.41, 20)])
