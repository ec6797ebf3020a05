import json
import shutil
from pathlib import Path

import pytest

from aqueduct import netlist, spice
from aqueduct.analysis import capacitance, wiring, wiring_table
from aqueduct.analysis.wiring_table import REQUIRED, STALE_PCT_PER_V, THRESHOLD_FF, WiringTableError
from aqueduct.cli import BLOCKS, main
from aqueduct.sizing.bypass import SUPPLY_POINTS, SpiceBenches

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
WORST = SUPPLY_POINTS[0]


# staleness

@pytest.mark.parametrize("offset, stale", [(0.51, True), (0.49, False), (-0.51, True), (-0.49, False)])
def test_a_table_figure_just_past_the_limit_is_stale_in_either_direction(offset, stale):
    assert STALE_PCT_PER_V == 0.5
    assert wiring_table.stale(15.0 + offset, 15.0) is stale


@pytest.mark.parametrize("schematic, verdict", [(15.51, "which is more than"), (15.49, "which is no more than")])
def test_the_report_says_whether_the_new_table_reproduces_the_extracted_figure(schematic, verdict):
    worst = {"point": WORST.label, "extracted_pct_per_v": 15.0, "schematic_with_table_pct_per_v": schematic}
    entry = {"path": "t.json", "couplings": 3, "ff": 6.1, "under_threshold": {"couplings": 2, "ff": 0.7},
             "worst_point": worst}
    assert verdict in "\n".join(wiring_table.markdown_lines(entry))


@pytest.mark.parametrize("figures", [(float("nan"), 15.0), (15.0, None), ("15", 15.0), (True, 15.0)])
def test_a_figure_that_is_no_number_fails(figures):
    with pytest.raises(WiringTableError, match="not a number"):
        wiring_table.stale(*figures)


# couplings of a stand-in extraction

def stand_in(core, rpt_extra: int = 0, added: list[str] = ()) -> str:
    """A hand-written extraction: the rp trim and the leaker's chain with Magic's joint names, and a few couplings.

    Every other piece is turned round, as Magic writes them.
    """
    chains = [("xpt", "xp", core.rp_trim.pieces()[0] + rpt_extra, "res_generic_nd w=0.42 l=37.02", "net_1"),
              ("ls", "VSS", core.leak_segments, "res_xhigh_po_0p35 l=33.92", "net_2")]
    lines = ["* a stand-in extraction, hand-written", ".subckt bias_core VDD VSS IREF NCAS"]
    for first, last, count, model, tag in chains:
        nets = [first] + [f"{tag}_{index}" for index in range(1, count)] + [last]
        for index in range(count):
            ends = (nets[index + 1], nets[index]) if index % 2 else (nets[index], nets[index + 1])
            lines.append(f"X{tag}_{index} {ends[0]} {ends[1]} VSS sky130_fd_pr__{model}")
    lines += [
        "X9 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1",
        # 0.3 + 0.3 fF between IREF and rpt_1
        "C0 net_1_1 IREF 0.3f",
        "C1 IREF net_1_1 3e-16",
        # ng to the substrate and to VSS: 0.51 fF, just above
        "C2 ng VSUBS 0.49f",
        "C3 VSS ng 0.02f",
        # exactly at the threshold, and under it
        "C4 PG pc 0.5f",
        "C5 net_2_1 VDD 0.2f",
        "C6 VSUBS VSS 1f",
        "C7 IREF VDD 5e-15",
        *added,
        ".ends bias_core",
    ]
    return "\n".join(lines) + "\n"


def read(tmp_path: Path, text: str) -> wiring.Extracted:
    path = tmp_path / "bias_core.spice"
    path.write_text(text)
    return wiring.read_extracted(path)


def test_couplings_by_schematic_name_summed_and_split_at_the_threshold(tmp_path, sized_tree):
    core = sized_tree.core
    found = wiring_table.couplings(read(tmp_path, stand_in(core)), core)
    assert found["couplings"] == [{"nets": ["IREF", "VDD"], "ff": 5.0}, {"nets": ["IREF", "rpt_1"], "ff": 0.6},
                                  {"nets": ["ng", "VSS"], "ff": 0.51}]
    assert found["under_threshold"] == {"couplings": 2, "ff": pytest.approx(0.7)}
    assert found["same_net"] == {"capacitors": 1, "ff": 1.0}
    assert found["capacitors_read"] == 8

    # each joint takes the schematic's name at the same place from the named end
    pieces = core.rp_trim.pieces()[0]
    expected = {f"net_1_{index}": f"rpt_{index}" for index in range(1, pieces)}
    expected |= {f"net_2_{index}": f"rl{index}" for index in range(1, core.leak_segments)}
    assert found["joints"] == expected


def test_a_chain_with_a_piece_more_than_the_schematic_fails(tmp_path, sized_tree):
    with pytest.raises(WiringTableError, match="joints"):
        wiring_table.couplings(read(tmp_path, stand_in(sized_tree.core, rpt_extra=1)), sized_tree.core)


@pytest.mark.parametrize("added", ["X8 net_9 ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "C8 net_9 IREF 1f"])
def test_a_net_with_no_schematic_name_fails(tmp_path, sized_tree, added):
    with pytest.raises(WiringTableError, match="net_9"):
        wiring_table.couplings(read(tmp_path, stand_in(sized_tree.core, added=[added])), sized_tree.core)


def test_a_joint_on_three_pieces_fails(tmp_path, sized_tree):
    added = ["Xextra net_1_1 VDD VSS sky130_fd_pr__res_generic_nd w=0.42 l=37.02"]
    with pytest.raises(WiringTableError, match="net_1_1"):
        wiring_table.couplings(read(tmp_path, stand_in(sized_tree.core, added=added)), sized_tree.core)


# the table and its loader

def written(tmp_path: Path, sized_tree, change=None) -> Path:
    extracted = read(tmp_path, stand_in(sized_tree.core))
    found = wiring_table.couplings(extracted, sized_tree.core)
    worst = {"point": WORST.label, "extracted_pct_per_v": 15.5, "schematic_with_table_pct_per_v": 15.2}
    made = {"command": "aqueduct wiring --table t.json", "commit": "abc1234", "dirty": False, "date": "now"}
    content = wiring_table.table(made, extracted, Path("build/bias_tree.json"), found, worst)
    if change:
        change(content)
    path = tmp_path / "wiring.json"
    wiring_table.write_table(path, content)
    return path


def test_the_table_reads_back(tmp_path, sized_tree):
    table = wiring_table.load_table(written(tmp_path, sized_tree))
    assert table.couplings == (("IREF", "VDD", 5.0), ("IREF", "rpt_1", 0.6), ("ng", "VSS", 0.51))
    assert table.capacitors()[1] == ("IREF", "rpt_1", pytest.approx(0.6e-15))
    assert (table.worst, table.extracted_pct_per_v, table.schematic_pct_per_v) == (WORST, 15.5, 15.2)
    assert table.summary() == {"file": str(tmp_path / "wiring.json"), "commit": "abc1234", "couplings": 3,
                               "total_ff": pytest.approx(6.11)}
    content = json.loads((tmp_path / "wiring.json").read_text())
    assert content["generated"] is True and "aqueduct wiring" in content["note"]
    assert content["made"]["command"].startswith("aqueduct wiring")


def test_a_missing_table_or_bad_json_fails(tmp_path):
    with pytest.raises(WiringTableError, match="no wiring table"):
        wiring_table.load_table(tmp_path / "wiring.json")
    path = tmp_path / "wiring.json"
    path.write_text('{"generated": true, "couplings": [')
    with pytest.raises(WiringTableError, match="not JSON"):
        wiring_table.load_table(path)


@pytest.mark.parametrize("field", REQUIRED)
def test_a_missing_field_fails(tmp_path, sized_tree, field):
    path = written(tmp_path, sized_tree, lambda content: content.pop(field))
    with pytest.raises(WiringTableError, match=field):
        wiring_table.load_table(path)


def _coupling(entry):
    def change(content):
        content["couplings"][1] = entry
    return change


@pytest.mark.parametrize("change, message", [
    (_coupling({"nets": ["IREF"], "ff": 1.0}), "two nets"),
    (_coupling({"nets": ["IREF", "ng", "VSS"], "ff": 1.0}), "two nets"),
    (_coupling({"nets": ["IREF", "iref"], "ff": 1.0}), "two nets"),
    (_coupling({"nets": ["IREF", 3], "ff": 1.0}), "two nets"),
    (_coupling(["IREF", "ng", 1.0]), "two nets"),
    (_coupling({"nets": ["IREF", "ng"], "ff": "1.0"}), "not a finite number"),
    (_coupling({"nets": ["IREF", "ng"], "ff": float("nan")}), "not a finite number"),
    (_coupling({"nets": ["IREF", "ng"], "ff": True}), "not a finite number"),
    (_coupling({"nets": ["IREF", "ng"]}), "not a finite number"),
    (_coupling({"nets": ["IREF", "ng"], "ff": -2.0}), "not above"),
    (_coupling({"nets": ["VDD", "IREF"], "ff": 2.0}), "twice"),
    (lambda content: content.update(couplings={}), "not a list"),
    (lambda content: content.update(threshold_ff=0.4), "not 0.5 fF"),
    (lambda content: content.update(threshold_ff="0.5"), "not a finite number"),
    (lambda content: content.update(generated=False), "generated"),
    (lambda content: content["made"].pop("commit"), "commit"),
    (lambda content: content["under_threshold"].pop("couplings"), "under_threshold"),
    (lambda content: content["worst_point"].update(point="tt 30 C, 1.2 V"), "sign-off point"),
    (lambda content: content["worst_point"].update(point=["tt 27 C, 1.2 V"]), "sign-off point"),
    (lambda content: content["under_threshold"].update(couplings=True), "under_threshold"),
    (lambda content: content["worst_point"].update(extracted_pct_per_v=None), "not a finite number"),
])
def test_a_garbled_table_fails(tmp_path, sized_tree, change, message):
    with pytest.raises(WiringTableError, match=message):
        wiring_table.load_table(written(tmp_path, sized_tree, change))


@pytest.mark.parametrize("value, holds", [(THRESHOLD_FF, False), (THRESHOLD_FF + 0.01, True)])
def test_a_coupling_at_the_threshold_fails_and_just_above_holds(tmp_path, sized_tree, value, holds):
    path = written(tmp_path, sized_tree, _coupling({"nets": ["IREF", "ng"], "ff": value}))
    if holds:
        assert ("IREF", "ng", value) in wiring_table.load_table(path).couplings
    else:
        with pytest.raises(WiringTableError, match="not above"):
            wiring_table.load_table(path)


# the table in the sizer's decks, and nowhere else

def test_the_core_takes_the_capacitors_between_its_own_nets(sized_tree):
    text = netlist.bias_core(sized_tree.core, wiring=[("IREF", "NCAS", 1e-14), ("rpt_1", "VSS", 2e-15)])
    lines = text.splitlines()
    assert lines[-3:] == ["Cwiring1 IREF NCAS 1.000000e-14", "Cwiring2 rpt_1 VSS 2.000000e-15", ".ends bias_core"]
    with pytest.raises(ValueError, match="nowhere"):
        netlist.bias_core(sized_tree.core, wiring=[("IREF", "nowhere", 1e-15)])


def test_the_built_netlists_carry_no_ideal_capacitor(sized_tree):
    for name, writers in BLOCKS.items():
        assert not [line for line in writers.netlist(sized_tree).splitlines() if line[:1] in "Cc"], name


def _captured(monkeypatch) -> list[str]:
    decks = []

    def fake(self, written, names):
        decks.extend(written)
        return [{name: [1.0] for name in expected} for expected in names]

    monkeypatch.setattr(SpiceBenches, "_run", fake)
    monkeypatch.setattr(capacitance, "capacitance", lambda kit, device, volts, *args: [1e-13] * len(volts))
    return decks


def test_every_bypass_bench_deck_carries_the_table_inside_the_core(kit, sized_tree, monkeypatch):
    decks = _captured(monkeypatch)
    runner = SpiceBenches(kit, 1, [("IREF", "NCAS", 1e-14), ("rpt_1", "VSS", 2e-15)])
    runner.supply(sized_tree, [WORST])
    runner.trials(sized_tree, WORST, 1e-12)
    runner.densities(sized_tree, WORST)
    runner.startup(sized_tree, [WORST])
    assert len(decks) == 1 + 7 + 1 + 1
    for deck in decks:
        core = wiring.SUBCIRCUIT.search(deck)[0].splitlines()
        assert core[-3:-1] == ["Cwiring1 IREF NCAS 1.000000e-14", "Cwiring2 rpt_1 VSS 2.000000e-15"]
        assert deck.count("Cwiring") == 2


def test_a_table_net_the_schematic_lacks_fails_before_any_deck(kit, sized_tree):
    before = spice.decks_run()
    with pytest.raises(ValueError, match="nowhere"):
        SpiceBenches(kit, 1, [("IREF", "nowhere", 1e-15)]).supply(sized_tree, [WORST])
    assert spice.decks_run() == before


def test_the_extracted_benches_add_no_table(kit, sized_tree, monkeypatch):
    decks = _captured(monkeypatch)
    extracted = wiring.read_extracted(CASES / "standin_core.spice")
    runner = wiring.ExtractedBenches(kit, 1, extracted, sized_tree)
    assert runner.wiring == ()
    runner.supply(wiring.bare(sized_tree), [WORST])
    assert "Cwiring" not in decks[0] and "Cw0 IREF VDD 1.4e-14" in decks[0]


# the sizer and the committed table

@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_the_sizer_stops_on_a_missing_or_garbled_wiring_table(kit, tmp_path, damage):
    from aqueduct.sizing import size_bias_tree

    for table in (ROOT / "tables").glob("*.csv"):
        shutil.copy(table, tmp_path / table.name)
    if damage == "garbled":
        (tmp_path / "wiring.json").write_text('{"generated": true, "couplings": [{"nets": ["IREF", "ng"], "ff": x}]}')
    before = spice.decks_run()
    with pytest.raises(WiringTableError):
        size_bias_tree(kit, tmp_path, log=lambda _: None)
    assert spice.decks_run() == before


def test_the_committed_table_names_only_the_schematic_nets(sized_tree):
    table = wiring_table.load_table(ROOT / wiring_table.TABLE)
    assert "Cwiring1 " in netlist.bias_core(sized_tree.core, wiring=table.capacitors())


def test_the_sized_tree_names_the_table_it_was_sized_with(sized_tree):
    table = wiring_table.load_table(ROOT / wiring_table.TABLE)
    record = sized_tree.core.predicted["bypass"]["wiring_table"]
    assert (record["commit"], record["couplings"]) == (table.commit, len(table.couplings))
    assert record["total_ff"] == pytest.approx(table.summary()["total_ff"])


def test_the_command_fails_on_an_unnamed_net_before_any_deck(tmp_path, sized_tree, capsys):
    path = tmp_path / "bias_core.spice"
    path.write_text(stand_in(sized_tree.core, added=["C8 net_9 IREF 1f"]))
    before = spice.decks_run()
    table = tmp_path / "wiring.json"
    code = main(["wiring", "--extracted", str(path), "--sized", str(ROOT / "build" / "bias_tree.json"),
                 "--out", str(tmp_path / "run"), "--markdown", str(tmp_path / "report.md"), "--table", str(table)])
    assert code == 1 and "net_9" in capsys.readouterr().err
    assert spice.decks_run() == before and not table.exists()


# listed miss: the extracted core reads about 0.6 %/V over the schematic with the table even on the
# extraction that made the table, because its transistors, each finger at its own width, read 0.88 %/V
# over the schematic's whole-width ones at sf, -40 C, 1.08 V (9.59 against 8.71 with no wiring); the
# table itself matches the schematic with every extracted capacitor within 0.1 %/V; the committed table,
# from the core of the sizing before, passes at 0.40 %/V, so the verdict hangs on which table stands
# (design review, L7 and L11)
@pytest.mark.xfail(strict=False, reason="the extracted fingers read 0.88 %/V over the schematic's whole-width transistors")
@pytest.mark.xdist_group("signoff_extract")
def test_the_committed_table_matches_the_core_just_built(kit, sized_tree, tmp_path, monkeypatch):
    # the drawn core from make views, extracted as aqueduct wiring extracts it, against the
    # schematic with the table at the table's own worst point
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    table = wiring_table.load_table(ROOT / wiring_table.TABLE)
    monkeypatch.chdir(ROOT)
    path, _ = wiring.extract(Path("signoff", "bias_tree.toml"), tmp_path)
    extracted = wiring.read_extracted(path)
    point = table.worst
    schematic = SpiceBenches(kit, 2, table.capacitors()).supply(sized_tree, [point])[point][0]
    drawn = wiring.ExtractedBenches(kit, 2, extracted, sized_tree).supply(wiring.bare(sized_tree), [point])[point][0]
    assert not wiring_table.stale(schematic, drawn), (
        f"at {point.label} the schematic with {table.path} reads {schematic:.2f} %/V and the extracted core "
        f"{drawn:.2f} %/V; make wiring remakes the table")
