import math
import re
from pathlib import Path

import pytest

from aqueduct import spice
from aqueduct.pdk import (
    COMBINED,
    Kit,
    KitError,
    ResistorData,
    generic_nd_ohms,
    resistor_ohms,
    xhigh_ohms,
)
from aqueduct.spice import SpiceError

SMALL_KIT = Path(__file__).parent / "cases" / "pdk"
XHIGH = "res_xhigh_po"
ND = "res_generic_nd"
NOM = "continuous/parameters_res_nom.spice"
HIGH = "continuous/parameters_res_high.spice"
LOW = "continuous/parameters_res_low.spice"
MODELS = "continuous/models_resistors.spice"
LIBRARY = "sky130.lib.spice"
WRAPPERS = "rescap/sky130_fd_pr__model__res.model.spice"
TT_HEADER = ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
HH_HEADER = TT_HEADER.replace("tt", "hh")


@pytest.fixture(scope="module")
def data(kit):
    return kit.resistors()


def mirror_kit(kit, destination, part, edit):
    # real folders along the edited file's path, links for everything else
    source, target = kit.root / COMBINED, destination / "sky130A" / COMBINED
    for name in Path(part).parts:
        target.mkdir(parents=True, exist_ok=True)
        for entry in source.iterdir():
            if entry.name != name:
                (target / entry.name).symlink_to(entry)
        source, target = source / name, target / name
    if edit is not None:
        target.write_text(edit(source.read_text()))
    return destination / "sky130A"


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


def drop_line(start):
    def edit(text):
        edited, count = re.subn(rf"^{re.escape(start)}.*\n", "", text, flags=re.M)
        assert count == 1
        return edited
    return edit


def append(line):
    def edit(text):
        return text + line + "\n"
    return edit


# sheets and corners

def test_sheets_read_from_kit(data):
    xhigh, nd = data.sheets[XHIGH], data.sheets[ND]
    assert data.corner_factor == 1
    assert (xhigh.nominal, xhigh.high, xhigh.low) == (2000, 2300, 1700)
    assert (nd.nominal, nd.high, nd.low) == (120, 132, 108)
    assert xhigh.spread_high == pytest.approx(0.15, abs=1e-12)
    assert xhigh.spread_low == pytest.approx(-0.15, abs=1e-12)
    assert nd.spread_high == pytest.approx(0.10, abs=1e-12)
    assert nd.spread_low == pytest.approx(-0.10, abs=1e-12)


def test_sections_select_corner_file(data):
    assert (data.sections["tt"], data.sections["hh"], data.sections["ll"]) == ("nom", "high", "low")
    assert data.sheet_at(XHIGH, "hh") == 2300
    assert data.sheet_at(XHIGH, "ll") == 1700
    assert data.sheet_at(ND, "tt") == 120
    with pytest.raises(KitError, match="nokit"):
        data.sheet_at(XHIGH, "nokit")


def test_fixed_widths_read_from_kit(data):
    assert data.xhigh_widths == (0.35, 0.69, 1.41, 2.85, 5.73)


# model cards

def test_cards_read_from_kit(data):
    xhigh, nd = data.cards[XHIGH], data.cards[ND]
    assert (xhigh.model, xhigh.tc1_base, xhigh.tc1_per_sheet) == ("resbody", -1.47e-3, -5e-7)
    assert xhigh.tc1(2000) == pytest.approx(-2.47e-3, abs=1e-15)
    assert (xhigh.tc2, xhigh.tnom) == (2.7e-6, 25)
    assert (nd.model, nd.tc1_base, nd.tc1_per_sheet) == ("rndiff", 1.422e-3, 0)
    assert (nd.tc2, nd.tnom) == (6.569e-7, 30)


def test_card_tc_by_hand(data):
    assert data.card_tc(XHIGH, 85) == pytest.approx(0.86152, abs=1e-9)
    assert data.card_tc(XHIGH, 85, 2000) == pytest.approx(0.86152, abs=1e-9)
    assert data.card_tc(ND, 85) == pytest.approx(1 + 1.422e-3 * 55 + 6.569e-7 * 55**2, abs=1e-12)
    assert data.card_tc(XHIGH, 25) == 1
    assert data.card_tc(ND, 30) == 1


def test_card_tc_signs(data):
    assert data.card_tc(XHIGH, 85) < 1 < data.card_tc(XHIGH, -40)
    assert data.card_tc(ND, -40) < 1 < data.card_tc(ND, 85)


def test_card_tc_follows_sheet(data):
    # a higher sheet gives a more negative tc1, so the order flips with temperature
    assert data.card_tc(XHIGH, 85, 2300) == pytest.approx(0.85252, abs=1e-9)
    assert data.card_tc(XHIGH, 85, 2300) < data.card_tc(XHIGH, 85, 1700)
    assert data.card_tc(XHIGH, -40, 1700) < data.card_tc(XHIGH, -40, 2300)


@pytest.mark.parametrize("device, temp_c, sheet", [
    (ND, 85, 120), ("nokit_res", 85, None), (XHIGH, 85, 0), (XHIGH, math.nan, None),
])
def test_card_tc_refuses_bad_input(data, device, temp_c, sheet):
    with pytest.raises(KitError):
        data.card_tc(device, temp_c, sheet)


# sizes

@pytest.mark.parametrize("device, w, l", [
    (XHIGH, 1.409, 20), (XHIGH, 1.411, 20), (XHIGH, 0.34, 20), (XHIGH, 5.74, 20),
    (XHIGH, 1.41, 0), (ND, 0, 20), (ND, 1, -1), ("nokit_res", 1, 20),
])
def test_size_refused(data, device, w, l):
    with pytest.raises(KitError):
        data.check_size(device, w, l)


def test_size_taken(data):
    assert data.check_size(XHIGH, 1.41 * (1 + 1e-12), 20) == (1.41, 20)
    assert data.check_size(ND, 0.42, 3) == (0.42, 3)


# broken kits

BROKEN = [
    ("garbled nominal", NOM, replace("{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*0.0x}"), "form"),
    ("nominal with a delta", NOM, replace("{120.0+corner_factor*0.0}", "{120.0+corner_factor*1.0}"), "delta"),
    ("nominal line deleted", NOM, drop_line(".param sw_rdn "), "sw_rdn not found"),
    ("no nominal file", NOM, None, "missing"),
    ("high below nominal", HIGH, replace("{2000.0+corner_factor*300.0}", "{2000.0+corner_factor*-10.0}"), "order"),
    ("high in another form", HIGH, replace("{2000.0+corner_factor*300.0}", "{2000.0*corner_factor+300.0}"), "form"),
    ("high set twice", HIGH, append(".param sw_rdn = {120.0+corner_factor*13.0}"), "several"),
    ("no high file", HIGH, None, "missing"),
    ("low above nominal", LOW, replace("{120.0+corner_factor*-12.0}", "{120.0+corner_factor*12.0}"), "order"),
    ("low with a stray term", LOW,
     replace("*-300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)", "*-300.0} + 7"), "form"),
    ("no low file", LOW, None, "missing"),
    ("xhigh tc1 added", MODELS, replace("{-1.47e-3-5e-7*sw_", "{-1.47e-3+5e-7*sw_"), "form"),
    ("xhigh tc1 on nd sheet", MODELS, replace("5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "5e-7*sw_rdn}"), "form"),
    ("garbled tc2", MODELS, replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7x-6 tnom = 25"), "tc2 of resbody"),
    ("no tnom", MODELS, replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6"), "tnom"),
    ("tnom and tref", MODELS,
     replace("tc2 = {tc2rsn} rsh = {sw_rdn}", "tc2 = {tc2rsn} tnom = 25 rsh = {sw_rdn}"), "tnom"),
    ("tc2 given twice", MODELS, replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6 tnom = 25 tc2 = 0"), "twice"),
    ("tc2rsn deleted", MODELS, drop_line(".param   tc2rsn="), "tc2rsn"),
    ("nd on another card", MODELS, replace("r0 t1 t2 rndiff ", "r0 t1 t2 rpdiff "), "does not use"),
    ("xhigh card renamed", MODELS, replace(".model resbody r", ".model resbody2 r"), "found 0"),
    ("no resistor models", MODELS, None, "missing"),
    ("garbled corner factor", LIBRARY, replace(TT_HEADER, TT_HEADER.replace("=1", "=1x")), "corner_factor"),
    ("tt without corner factor", LIBRARY,
     replace(TT_HEADER, TT_HEADER.replace(".param corner_factor=1\n", "")), "corner_factor"),
    ("high corners disagree", LIBRARY,
     replace(HH_HEADER, HH_HEADER.replace("corner_factor=1", "corner_factor=2")), "corner_factor"),
    ("no library", LIBRARY, None, "missing"),
    ("wrapper width differs", WRAPPERS,
     replace("sky130_fd_pr__res_xhigh_po l=l w=1.41", "sky130_fd_pr__res_xhigh_po l=l w=1.42"), "1.41 um"),
    ("no wrappers", WRAPPERS, None, "missing"),
]


@pytest.mark.parametrize("part, edit, reason", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_copy_fails(kit, tmp_path, part, edit, reason):
    root = mirror_kit(kit, tmp_path, part, edit)
    with pytest.raises(KitError, match=reason):
        ResistorData.load(root)


def test_repeated_equal_value_taken(kit, tmp_path):
    root = mirror_kit(kit, tmp_path, HIGH, append(".param sw_rdn = {120.0+corner_factor*12.0}"))
    assert ResistorData.load(root).sheets[ND].high == 132


def test_untouched_mirror_loads(kit, tmp_path, data):
    assert ResistorData.load(mirror_kit(kit, tmp_path, MODELS, lambda text: text)) == data


def test_kit_without_resistor_files_fails():
    small = Kit.load(SMALL_KIT, "sky130A")
    with pytest.raises(KitError, match="no tt section"):
        small.resistors()


# values from ngspice

@pytest.fixture(scope="module")
def xhigh_tt(kit):
    return resistor_ohms(kit, XHIGH, [(1.41, 40), (1.41, 20), (0.35, 20)], "tt", 27)


def test_xhigh_value(xhigh_tt):
    longer, reference, narrower = xhigh_tt
    assert reference == pytest.approx(29.59e3, rel=0.01)
    assert longer > reference
    assert narrower > reference


def test_xhigh_body_ignores_temperature(kit, xhigh_tt):
    reference = xhigh_tt[1]
    assert xhigh_ohms(kit, 1.41, 20) == pytest.approx(reference, rel=1e-9)
    for temp_c in (-40, 85):
        assert xhigh_ohms(kit, 1.41, 20, "tt", temp_c) == pytest.approx(reference, rel=1e-3)


def test_xhigh_follows_section(kit, data, xhigh_tt):
    ratio = xhigh_ohms(kit, 1.41, 20, "hh", 27) / xhigh_tt[1]
    assert ratio == pytest.approx(data.sheet_at(XHIGH, "hh") / data.sheet_at(XHIGH, "tt"), rel=0.01)


@pytest.mark.parametrize("temp_c, ohms", [(27, 2.36e3), (-40, 2.142e3), (85, 2.560e3)])
def test_nd_value(kit, temp_c, ohms):
    assert generic_nd_ohms(kit, 1, 20, "tt", temp_c) == pytest.approx(ohms, rel=0.01)


@pytest.mark.parametrize("device, sizes, section", [
    (XHIGH, [(1.40, 20)], "tt"),
    (XHIGH, [(1.41, 20), (1.42, 20)], "tt"),
    (XHIGH, [], "tt"),
    (ND, [(1, 20)], "nokit"),
])
def test_measurement_refused_before_ngspice(kit, monkeypatch, device, sizes, section):
    monkeypatch.setattr(spice, "run", None)
    with pytest.raises(KitError):
        resistor_ohms(kit, device, sizes, section)


@pytest.mark.parametrize("figures", [{"ohms0": [0.0]}, {"ohms0": [-5.0]}, {"ohms0": [1e3, 1e3]}])
def test_unusable_reading_fails(kit, monkeypatch, figures):
    monkeypatch.setattr(spice, "run", lambda deck, **options: figures)
    with pytest.raises(SpiceError):
        resistor_ohms(kit, ND, [(1, 20)])


def test_sheet_at_each_corner_and_an_unknown_one():
    from aqueduct.pdk import KitError, Sheet

    sheet = Sheet(2000.0, 2300.0, 1700.0)
    assert [sheet.at(corner) for corner in ("nom", "high", "low")] == [2000.0, 2300.0, 1700.0]
    with pytest.raises(KitError, match="typical"):
        sheet.at("typical")
