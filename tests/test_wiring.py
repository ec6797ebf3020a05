import re
from pathlib import Path

import pytest

from aqueduct.analysis import wiring
from aqueduct.analysis.wiring import WiringError
from aqueduct.cli import main
from aqueduct.sizing.bypass import SUPPLY_POINTS, SUPPLY_TARGET

CASES = Path(__file__).resolve().parent / "cases" / "wiring"
JUNCTION_NAMES = ("cjs", "cjsws", "cjswgs", "pbs", "pbsws", "pbswgs", "mjs", "mjsws", "mjswgs",
                  "tnom", "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "dwc")

# IREF: 1.5 fF to VDD, 2 + 0.5 to VSS, 3 + 1 to others; NCAS: 0.4 to VDD, 1 to the
# substrate; ng: 3 to VSS over two lines, 2 to PG and 0.8 to s2; s2: 1.2 to VSS;
# PG: 7 to VDD, 2 to ng; PC: 3 to IREF and 9 to pcp
STAND_IN = """\
* a stand-in extraction
.subckt bias_core VDD VSS IREF NCAS
X0 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=11.55 as=3.5 ps=22.94 w=10.81 l=1
Cw0 IREF VDD 1.5e-15
Cw1 IREF VSS 2e-15
Cw2 VSS IREF 0.5f
Cw3 IREF pc 3e-15
Cw4 iref pcp 1e-15
Cw5 NCAS VDD 4e-16
Cw6 NCAS VSUBS 1e-15
Cw7 ng pg 2e-15
Cw8 PG VDD 7e-15
Cw9 pc pcp 9e-15
Cw10 ng VSS
+ 3e-15
Cw11 s2 VSS 1.2e-15
Cw12 ng s2 8e-16
.ends bias_core
"""
EXPECTED = {
    "IREF": (1.5, 2.5, 4.0),
    "NCAS": (0.4, 1.0, 0.0),
    "ng": (0.0, 3.0, 2.8),
    "s2": (0.0, 1.2, 0.8),
    "PG": (7.0, 0.0, 2.0),
    "PC": (0.0, 0.0, 12.0),
}


def stand_in(tmp_path: Path, text: str = STAND_IN) -> Path:
    path = tmp_path / "bias_core.spice"
    path.write_text(text)
    return path


def test_wiring_sums_by_hand(tmp_path):
    found = wiring.wiring(wiring.read_extracted(stand_in(tmp_path)))
    assert set(found) == set(EXPECTED) == set(wiring.LINES)
    for line, (vdd, vss, other) in EXPECTED.items():
        assert found[line]["vdd_ff"] == pytest.approx(vdd)
        assert found[line]["vss_ff"] == pytest.approx(vss)
        assert found[line]["other_ff"] == pytest.approx(other)
    assert list(found["IREF"]["largest_others_ff"]) == ["pc", "pcp"]


def test_a_line_missing_from_the_extraction_fails(tmp_path):
    text = "\n".join(line for line in STAND_IN.splitlines() if "NCAS" not in line.split()[1:3])
    with pytest.raises(WiringError, match="NCAS"):
        wiring.wiring(wiring.read_extracted(stand_in(tmp_path, text)))


@pytest.mark.parametrize("garbled", ["Cw1 IREF VSS 2e-1x5", "Cw1 IREF VSS two", "Cw1 IREF VSS -2e-15",
                                     "Cw1 IREF VSS {cw}"])
def test_a_value_without_a_number_fails(tmp_path, garbled):
    with pytest.raises(WiringError, match="value"):
        wiring.read_extracted(stand_in(tmp_path, STAND_IN.replace("Cw1 IREF VSS 2e-15", garbled)))


def test_an_unparsed_capacitor_line_fails(tmp_path):
    with pytest.raises(WiringError, match="capacitor line"):
        wiring.read_extracted(stand_in(tmp_path, STAND_IN.replace("Cw1 IREF VSS 2e-15", "Cw1 IREF 2e-15")))


def test_a_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(WiringError, match="no extracted netlist"):
        wiring.read_extracted(tmp_path / "absent.spice")
    with pytest.raises(WiringError, match="subcircuits"):
        wiring.read_extracted(stand_in(tmp_path, STAND_IN.replace("bias_core", "mirror_array")))


def test_values_take_spice_suffixes():
    assert wiring.farads("3.6472e-16", "") == pytest.approx(3.6472e-16)
    assert wiring.farads("0.5fF", "") == pytest.approx(5e-16)
    assert wiring.farads("1.2p", "") == pytest.approx(1.2e-12)


# junctions against the kit's card

def _card(kit) -> dict[str, float]:
    """The junction parameters of nfet_01v8_lvt at tt, the same in every bin."""
    combined = kit.root / "libs.tech" / "combined" / "continuous"
    text = (combined / "models_fet.spice").read_text()
    body = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8_lvt\s.*?^\.ends", text, re.M | re.S)[0]
    global_text = (combined / "models_global.spice").read_text()
    divisor = float(re.search(r"sw_func_nsd_pw_cj\s*=\s*\{sw_nsd_pw_cj/([^}]+)\}", global_text)[1])
    base, delta = re.search(r"sw_nsd_pw_cj\s*=\s*\{([^+]+)\+corner_factor\*([^}]+)\}",
                            (combined / "parameters_fet_tt.spice").read_text()).groups()
    scale = (float(base) + float(delta)) / divisor

    card = {}
    for name in JUNCTION_NAMES:
        texts = set(re.findall(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|\S+)", body))
        assert len(texts) == 1, f"{name} differs between bins: {texts}"
        value = texts.pop()
        scaled = re.fullmatch(r"\{(\S+)\*sw_func_nsd_pw_cj\}", value)
        card[name] = float(scaled[1]) * scale if scaled else float(value)
    return card


def hand_junction(card: dict[str, float], area_um2: float, perimeter_um: float, w_um: float, reverse_v: float,
                  temp: float) -> float:
    """BSIM4's junction of one terminal with permod 1: the gate edge apart from the rest of the perimeter."""
    delta = temp - card["tnom"]
    gate_edge = (w_um * 1e-6 - 2 * card["dwc"])
    rest = perimeter_um * 1e-6 - gate_edge
    parts = [
        (card["cjs"] * (1 + card["tcj"] * delta) * area_um2 * 1e-12, card["pbs"] - card["tpb"] * delta, card["mjs"]),
        (card["cjsws"] * (1 + card["tcjsw"] * delta) * rest, card["pbsws"] - card["tpbsw"] * delta, card["mjsws"]),
        (card["cjswgs"] * (1 + card["tcjswg"] * delta) * gate_edge, card["pbswgs"] - card["tpbswg"] * delta,
         card["mjswgs"]),
    ]
    return sum(zero * (1 + reverse_v / potential) ** -grading for zero, potential, grading in parts)


def test_junctions_on_the_lines_against_a_hand_calculation(kit, tmp_path):
    cells = (CASES / "tree.spice").read_text()
    # the stand-in tree has drains and sources on these four lines only
    found = wiring.line_junctions(kit, cells, tmp_path, ("IREF", "NCAS", "ng", "PG"))

    # ng: the diode's drain to VSS and the pfet's drain to VDD; the gate of Xn2 adds nothing
    ng = found["ng"]
    assert [(entry["device"], entry["terminal"], entry["bulk"]) for entry in ng["devices"]] == [
        ("xdut.xcore.xn1", "drain", "VSS"), ("xdut.xcore.xp1", "drain", "VDD")]
    card = _card(kit)
    expected = hand_junction(card, 1.99985, 11.55, 10.81, ng["volts"], wiring.JUNCTION_CORNER[1])
    assert ng["vss_bulk_ff"] * 1e-15 == pytest.approx(expected, rel=0.005)
    assert 0.3 < ng["volts"] < 0.9

    # a source on the line counts, by its own bulk
    assert [(entry["device"], entry["terminal"]) for entry in found["IREF"]["devices"]] == [("xdut.xcore.xn2", "source")]
    assert found["IREF"]["vdd_bulk_ff"] == 0.0 and found["IREF"]["vss_bulk_ff"] > 0
    assert found["PG"]["vdd_bulk_ff"] > 0 and found["PG"]["vss_bulk_ff"] == 0.0
    assert found["NCAS"]["vss_bulk_ff"] > 0


# the extracted core in a deck

def test_the_extracted_core_takes_the_schematic_place_with_the_added_bypass():
    extracted = wiring.read_extracted(CASES / "standin_core.spice")
    drawn = ".subckt bias_core VDD VSS IREF NCAS\nXm1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.81 l=1\n.ends bias_core"
    added = "Xbciref_1 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    schematic = drawn.replace("\n.ends", f"\n{added}\n.ends")
    deck = f"* bench\n{schematic}\n.subckt bias_tree VDD VSS\n.ends bias_tree\n.end\n"

    swapped = wiring.swap_core(deck, extracted, set(drawn.splitlines()), ".include models")
    assert "Xm1 " not in swapped and "Cw0 IREF VDD 1.4e-14" in swapped
    assert swapped.count(added) == 1
    assert swapped.index(".include models") < swapped.index(added) < swapped.index(".ends bias_core")
    assert ".subckt bias_tree" in swapped

    with pytest.raises(WiringError, match="more than bypass"):
        wiring.swap_core(deck.replace("w=10.81", "w=10.82"), extracted, set(drawn.splitlines()), "")


def test_the_wiring_tables_capacitors_are_never_carried_into_the_extracted_core():
    extracted = wiring.read_extracted(CASES / "standin_core.spice")
    drawn = ".subckt bias_core VDD VSS IREF NCAS\nXm1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.81 l=1\n.ends bias_core"
    wired = drawn.replace("\n.ends", "\nCwiring1 IREF NCAS 1.000000e-14\n.ends")
    deck = f"* bench\n{wired}\n.end\n"
    with pytest.raises(WiringError, match="wiring table"):
        wiring.swap_core(deck, extracted, set(drawn.splitlines()), "")


def test_an_unwired_core_keeps_its_devices():
    unwired = wiring.read_extracted(CASES / "standin_core.spice").unwired()
    assert "Cw" not in unwired.subcircuit() and "X1 VSS VSS VSS" in unwired.subcircuit()


def test_the_matched_schematic_follows_the_configuration(tmp_path):
    config = tmp_path / "core.toml"
    config.write_text('kind = "analog"\n[library]\ncells = ["bias_core"]\nschematic = "build/netlist/{cell}.spice"\n')
    assert wiring.matched_schematic(config) == Path("build/netlist/bias_core.spice")
    config.write_text(config.read_text() + '[[cell]]\nname = "bias_core"\nschematic = "own/core.spice"\n')
    assert wiring.matched_schematic(config) == Path("own/core.spice")


# the decision to rerun the bypass stage

@pytest.mark.parametrize("swapped", [False, True])
def test_a_point_just_over_the_target_reruns_the_stage_in_either_order(swapped):
    under, over = SUPPLY_POINTS[0], SUPPLY_POINTS[1]
    pairs = [(under, (SUPPLY_TARGET - 0.01, 50.0)), (over, (SUPPLY_TARGET + 0.01, 40.0))]
    decision = wiring.decide(dict(reversed(pairs) if swapped else pairs))
    assert decision.rerun and decision.worst == over and decision.missed == 1


@pytest.mark.parametrize("swapped", [False, True])
def test_points_just_under_the_target_leave_the_stage_alone_in_either_order(swapped):
    lower, upper = SUPPLY_POINTS[0], SUPPLY_POINTS[1]
    pairs = [(lower, (SUPPLY_TARGET - 0.02, 50.0)), (upper, (SUPPLY_TARGET - 0.01, 40.0))]
    decision = wiring.decide(dict(reversed(pairs) if swapped else pairs))
    assert not decision.rerun and decision.worst == upper and decision.missed == 0
    assert not wiring.decide({lower: (SUPPLY_TARGET, 0.0)}).rerun


def test_the_record_names_one_point_and_the_screen_the_rest():
    named, *others = SUPPLY_POINTS[:4]
    record = {"sens_1mhz_pct_per_v": {"at": named.label}, "before_pct_per_v": {"at": others[0].label},
              "steps": [{"corner": others[0].label}]}
    screen = {named: (11.0, 0.0), others[0]: (9.0, 0.0), others[1]: (11.5, 0.0), others[2]: (10.0, 0.0)}
    assert wiring.judged_points(record, screen) == {named: "record", others[1]: "screen", others[2]: "screen"}
    with pytest.raises(WiringError, match="no sign-off point"):
        wiring.judged_points({"sens_1mhz_pct_per_v": {"at": "tt 30 C, 1.2 V"}}, screen)
    with pytest.raises(WiringError, match="lacks"):
        wiring.judged_points({}, screen)


def test_the_command_refuses_more_than_four_workers_and_a_missing_netlist(tmp_path, capsys):
    table = tmp_path / "report.md"
    common = ["wiring", "--markdown", str(table), "--out", str(tmp_path)]
    assert main(common + ["--extracted", str(CASES / "standin_core.spice"), "--jobs", "5"]) == 1
    assert main(common + ["--extracted", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not table.exists()
    with pytest.raises(SystemExit):
        main(["wiring", "--markdown", str(table)])
