import json
import sys
from pathlib import Path

import pytest

from aqueduct.analysis import extraction_reading as reading
from aqueduct.analysis import extraction_report as report
from aqueduct.analysis import extraction_runs as runs
from aqueduct.analysis import extraction_study as study
from aqueduct.analysis.extraction_reading import Coupling, Reference, ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extraction"
RAILS = {"vdd": "VDD", "vss": "VSS", "pg": "VDD", "ng": "VSS"}


def case_loads():
    couplings, nets = reading.read_couplings(CASES / "block.spice")
    return reading.output_loads(couplings, Reference(RAILS, nets), ("OUT1", "OUT2"))


# capacitance by reference rail

def test_each_kind_of_net_goes_to_its_rail():
    loads = case_loads()
    assert loads["OUT1"].vdd_ff == pytest.approx(12.5)
    assert loads["OUT1"].vdd_nets == pytest.approx({"VDD": 10.0, "OUT2": 0.5, "xcore_pg": 2.0})
    assert loads["OUT1"].vss_nets == pytest.approx({"VSS": 1.5, "iref": 3.0, "ncas": 3.25, "xcore_ng": 0.125,
                                                    "net_12_5_30_2": 0.125, "xarray_m1_1": 0.0625})
    assert loads["OUT2"].vdd_ff == pytest.approx(6.5)


def test_budget_just_past_and_just_inside():
    loads = case_loads()
    assert loads["OUT1"].vss_ff == pytest.approx(8.0625)
    assert not loads["OUT1"].within
    assert loads["OUT2"].vss_ff == pytest.approx(7.9375)
    assert loads["OUT2"].within


def test_largest_in_both_orders():
    loads = case_loads()
    # OUT1 names iref (3) before ncas (3.25); OUT2 names ncas (3.5) before iref (3 + 0.4375 on two lines)
    for output, expected in (("OUT1", {"ncas": 3.25, "iref": 3.0, "VSS": 1.5}),
                             ("OUT2", {"ncas": 3.5, "iref": 3.4375, "VSS": 1.0})):
        largest = loads[output].largest
        assert [net for net, _ in largest] == list(expected)
        assert [value for _, value in largest] == pytest.approx(list(expected.values()))


def test_unknown_nets_fail(tmp_path):
    couplings, nets = reading.read_couplings(CASES / "block.spice")
    reference = Reference(RAILS, nets)
    for net in ("stray", "xcore_nowhere"):
        with pytest.raises(ReportError, match=net):
            reading.output_loads(couplings + [Coupling("Cx", "OUT1", net, 1e-15)], reference, ("OUT1",))
    with pytest.raises(ReportError, match="pc"):
        Reference(RAILS | {"pc": "VDD"}, nets)


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text((CASES / "block.spice").read_text().replace("Cw4 OUT1 iref 3e-15", "Cw4 OUT1 iref 3e-1x5"))
    with pytest.raises(ReportError, match="Cw4"):
        reading.read_couplings(path)


def test_group_edit_drops_exactly_its_capacitors():
    text = (CASES / "block.spice").read_text()
    _, nets = reading.read_couplings(CASES / "block.spice")
    edited, count, total = study.without(text, "outputs_vss", Reference(RAILS, nets))
    assert (count, total) == (10, pytest.approx(16.0))
    assert "xarray_m1_1" not in edited and "0.0625e-15" not in edited
    assert "Cw0 OUT1 VDD" in edited and "Cw14 xcore_pg iref" in edited
    _, count, total = study.without(text, "iref", Reference(RAILS, nets))
    assert (count, total) == (4, pytest.approx(13.4375))


# sign-off reports

def test_both_columns_read():
    rows = reading.spec_rows(CASES / "config.toml")
    schematic = reading.column(reading.load_report(CASES / "schematic.report.json"), rows, True, CASES)
    extracted = reading.column(reading.load_report(CASES / "extracted.report.json"), rows, False, CASES)
    assert schematic["output_window"].value == 0.76739955763
    assert schematic["output_window"].where.text == "ff_res_high, -40 C, 1.08 V"
    assert schematic["area"] is None
    assert (schematic["supply_sensitivity_10mhz"].value, schematic["supply_sensitivity_10mhz"].verdict) == \
        (23.52350698, "missed")
    assert extracted["area"].where.text == "the bounding box of bias_tree"
    assert extracted["supply_sensitivity_10mhz"].where.folder == "sf_temp_-40_vdd_1.08"


def record(extracted: Path, schematic: Path = CASES / "schematic.report.json") -> dict:
    def run(command: str, exit: int, verdict: str, path: Path) -> dict:
        return {"command": command, "commit": "1234abc", "dirty": False, "started": "2026-12-26T02:19:00Z",
                "seconds": 111.0, "exit": exit, "verdict": verdict, "report": str(path),
                "sha256": runs.digest(path) if path.is_file() else "0" * 64}

    return {"extracted": run("signoff run signoff/bias_tree.toml --only drc,lvs,pex,spec", 1, "FAIL", extracted),
            "schematic": run("signoff run build/extraction/extraction_schematic.toml --only spec", 1, "FAIL",
                             schematic)}


def run_with(tmp_path, capsys, edit) -> tuple[int, str]:
    data = json.loads((CASES / "extracted.report.json").read_text())
    edit(data["checks"]["spec"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    (tmp_path / "runs.json").write_text(json.dumps(record(path)))
    code = report.main(["--config", str(CASES / "config.toml"), "--schematic", str(CASES / "schematic.report.json"),
                        "--extracted", str(path), "--netlist", str(CASES / "block.spice"),
                        "--sized", str(tmp_path / "absent.json"), "--runs", str(tmp_path / "runs.json"),
                        "--folder", str(tmp_path), "--out", str(tmp_path / "report.md")])
    return code, capsys.readouterr().err


def test_missing_row_fails(tmp_path, capsys):
    def drop(spec):
        spec["items"] = [item for item in spec["items"] if item["name"] != "output_window"]

    code, error = run_with(tmp_path, capsys, drop)
    assert code == 1
    assert "no item output_window" in error
    assert not (tmp_path / "report.md").exists()


def test_missing_stretch_note_fails(tmp_path, capsys):
    code, error = run_with(tmp_path, capsys, lambda spec: spec.update(notes=[]))
    assert (code, "supply_sensitivity_10mhz" in error) == (1, True)


@pytest.mark.parametrize("garble", [
    lambda spec: spec["items"][0].update(text=spec["items"][0]["text"].replace("0.7679345", "0.76x9345")),
    lambda spec: spec["figures"]["spec.output_window"].update(value=0.7779345),
    lambda spec: spec["figures"]["spec.output_window"].update(value="nan"),
    lambda spec: spec["figures"].pop("spec.area"),
])
def test_garbled_figure_fails(tmp_path, capsys, garble):
    code, error = run_with(tmp_path, capsys, garble)
    assert code == 1
    assert "row output_window" in error or "row area" in error


def test_missing_report_fails(tmp_path, capsys):
    extracted = CASES / "extracted.report.json"
    (tmp_path / "runs.json").write_text(json.dumps(record(extracted, tmp_path / "none.json")))
    code = report.main(["--config", str(CASES / "config.toml"), "--schematic", str(tmp_path / "none.json"),
                        "--extracted", str(extracted), "--runs", str(tmp_path / "runs.json"),
                        "--out", str(tmp_path / "report.md")])
    assert code == 1
    assert "no sign-off report" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


# the record of the sign-off runs

def reports() -> dict[str, Path]:
    return {"extracted": CASES / "extracted.report.json", "schematic": CASES / "schematic.report.json"}


def test_runs_record_read(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps(record(CASES / "extracted.report.json")))
    assert runs.load_runs(path, reports())["extracted"]["commit"] == "1234abc"


def test_runs_record_without_commit_fails(tmp_path):
    entries = record(CASES / "extracted.report.json")
    del entries["extracted"]["commit"]
    path = tmp_path / "runs.json"
    path.write_text(json.dumps(entries))
    with pytest.raises(ReportError, match="extracted run has no commit"):
        runs.load_runs(path, reports())


@pytest.mark.parametrize("edit, message", [
    (lambda entries: entries["schematic"].update(commit=""), "commit '' is no commit"),
    (lambda entries: entries["schematic"].update(dirty="yes"), "no dirty"),
    (lambda entries: entries["schematic"].update(started="02:19 UTC"), "start"),
    (lambda entries: entries["schematic"].update(exit=2, verdict="ERROR"), "exited 2"),
    (lambda entries: entries["schematic"].update(exit=True), "no exit"),
    (lambda entries: entries["extracted"].update(verdict="PARTIAL"), "exited 1 with PARTIAL"),
    (lambda entries: entries["extracted"].update(report="build/signoff/bias_tree/report.json"), "not"),
    (lambda entries: entries.pop("schematic"), "no schematic run"),
])
def test_garbled_runs_record_fails(tmp_path, edit, message):
    entries = record(CASES / "extracted.report.json")
    edit(entries)
    path = tmp_path / "runs.json"
    path.write_text(json.dumps(entries))
    with pytest.raises(ReportError, match=message):
        runs.load_runs(path, reports())


def test_missing_or_unreadable_runs_record_fails(tmp_path):
    with pytest.raises(ReportError, match="no record"):
        runs.load_runs(tmp_path / "runs.json", reports())
    (tmp_path / "runs.json").write_text('{"extracted": {"command": ')
    with pytest.raises(ReportError, match="garbled"):
        runs.load_runs(tmp_path / "runs.json", reports())


def test_report_changed_since_its_run_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "extracted.report.json").read_text())
    (tmp_path / "runs.json").write_text(json.dumps(record(path)))
    path.write_text(path.read_text().replace("0.7679345", "0.7679346"))
    with pytest.raises(ReportError, match="no longer the report"):
        runs.load_runs(tmp_path / "runs.json", {"extracted": path, "schematic": CASES / "schematic.report.json"})


def test_run_line_names_command_commit_and_state():
    entries = record(CASES / "extracted.report.json")["extracted"]
    loaded = reading.load_report(CASES / "extracted.report.json")
    line = report._run_line("Extracted", entries, loaded)
    assert "`signoff run signoff/bias_tree.toml --only drc,lvs,pex,spec` at commit 1234abc (clean)" in line
    assert "SIGNOFF FAIL (exit 1)" in line and entries["sha256"][:12] in line
    assert "(with uncommitted changes)" in report._run_line("Extracted", entries | {"dirty": True}, loaded)


# running sign-off

def fake(tmp_path, exit: int, verdict: str | None, name: str = "schematic") -> runs.Plan:
    """A stand-in for signoff run that writes a report with the verdict given (none for None) and exits."""
    target = tmp_path / "out" / "report.json"
    data = json.loads((CASES / "extracted.report.json").read_text())
    script = "import sys\n"
    if verdict is not None:
        text = json.dumps(data | {"verdict": verdict})
        script += f"open({str(target)!r}, 'w').write({text!r})\n"
    script += f"sys.exit({exit})\n"
    target.parent.mkdir(exist_ok=True)
    return runs.Plan(name, (sys.executable, "-c", script), target, ("spec",))


def test_sign_off_records_its_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    plan = fake(tmp_path, 1, "FAIL")
    run = runs.sign_off(plan, tmp_path / "run.log")
    assert (run["exit"], run["verdict"], run["report"]) == (1, "FAIL", str(plan.report))
    assert run["command"].startswith(sys.executable) and isinstance(run["dirty"], bool)
    assert run["sha256"] == runs.digest(plan.report)
    (tmp_path / "runs.json").write_text(json.dumps({"extracted": run, "schematic": run}))
    runs.load_runs(tmp_path / "runs.json", {"extracted": plan.report})


@pytest.mark.parametrize("exit, verdict, name, message", [
    (2, "FAIL", "schematic", "exited 2"),
    (0, "PARTIAL", "schematic", "exited 0"),
    (2, "ERROR", "extracted", "exited 2"),
    (1, None, "schematic", "left no report"),
    (0, "FAIL", "extracted", "verdict 'FAIL'"),
    (1, "PARTIAL", "extracted", "verdict 'PARTIAL'"),
])
def test_sign_off_unexpected_end_fails(tmp_path, monkeypatch, exit, verdict, name, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(ReportError, match=message):
        runs.sign_off(fake(tmp_path, exit, verdict, name), tmp_path / "run.log")


def test_sign_off_old_report_is_no_report(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    plan = fake(tmp_path, 1, None)
    plan.report.write_text((CASES / "extracted.report.json").read_text())
    with pytest.raises(ReportError, match="left no report"):
        runs.sign_off(plan, tmp_path / "run.log")


def test_sign_off_missing_check_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    plan = fake(tmp_path, 1, "FAIL")
    plan = runs.Plan(plan.name, plan.words, plan.report, ("lvs", "spec"))
    with pytest.raises(ReportError, match="holds no lvs"):
        runs.sign_off(plan, tmp_path / "run.log")


def test_runs_in_order_and_recorded_only_when_both_pass(tmp_path, monkeypatch):
    made = []

    def stand_in(plan, log):
        made.append(plan.name)
        if plan.name == "schematic":
            raise ReportError("schematic run failed")
        return {}

    monkeypatch.setattr(runs, "sign_off", stand_in)
    with pytest.raises(ReportError):
        runs.run_both(ROOT / "signoff" / "bias_tree.toml", tmp_path / "schematic.toml", tmp_path / "runs.json")
    assert made == ["extracted", "schematic"]
    assert not (tmp_path / "runs.json").exists()


def test_schematic_copy_of_the_configuration(tmp_path):
    import tomllib

    target = tmp_path / "extraction_schematic.toml"
    runs.write_schematic_config(ROOT / "signoff" / "bias_tree.toml", target)
    cells = {cell["name"]: cell for cell in tomllib.loads(target.read_text())["cell"]}
    assert (cells["bias_tree"]["layout"], cells["bias_tree"]["lef"]) == ("", [])
    assert [plan.report for plan in runs.plans(ROOT / "signoff" / "bias_tree.toml", target)] == \
        [Path("build/signoff/bias_tree/report.json"), Path("build/signoff/extraction_schematic/report.json")]


def test_schematic_copy_without_the_cell_or_with_a_name_fails(tmp_path):
    with pytest.raises(ReportError, match="0 \\[\\[cell\\]\\] tables"):
        runs.write_schematic_config(CASES / "config.toml", tmp_path / "copy.toml")
    named = tmp_path / "named.toml"
    named.write_text('name = "bias_tree"\n' + (ROOT / "signoff" / "bias_tree.toml").read_text())
    with pytest.raises(ReportError, match="name"):
        runs.write_schematic_config(named, tmp_path / "copy.toml")
    assert not (tmp_path / "copy.toml").exists()


# one real line against a hand estimate

# the kit's Magic tech file, sky130A.tech, extract section, in aF/um2 and aF/um:
#   defaultoverlap     allm2 metal2 allm1 metal1 133.86    met2 over met1
#   defaultsideoverlap allm2 metal2 allm1 metal1 67.05     met2 edge down to met1
#   defaultsidewall    allm2 metal2 50 0.3                 met2 beside met2, value and offset
MET2_ON_MET1 = 133.86
MET2_FRINGE = 67.05
MET2_SIDEWALL, SIDEWALL_OFFSET = 50.0, 0.3


@pytest.mark.xdist_group("signoff_extract")
def test_out8_to_vdd_against_plate_fringe_and_sidewall():
    """OUT8 on met2 over its VDD plate on met1, between VDD shields on met2, in the top cell's channel.

    The sidewall is taken as value / (spacing + offset) per um of facing edge,
    which is the form that the tech file's value and offset suggest.
    """
    import shutil
    import subprocess

    import klayout.db as klayout

    from aqueduct.blocks import BiasTree
    from aqueduct.layout.bias_tree import MET2_GAP
    from aqueduct.layout.primitives import LABEL, LAYERS

    # the block as `make views` built it, extracted as sign-off extracts it
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "extract", "signoff/bias_tree.toml", "bias_tree"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    paths = [ROOT / "build" / "gds" / "bias_tree.gds", ROOT / "build" / "extracted" / "bias_tree.spice",
             ROOT / "build" / "bias_tree.json"]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing; build the block first")

    layout = klayout.Layout()
    layout.read(str(paths[0]))
    top = layout.cell("bias_tree")
    micron = layout.dbu
    met1 = klayout.Region(top.shapes(layout.find_layer(*LAYERS["met1"]))).merged()
    met2 = klayout.Region(top.shapes(layout.find_layer(*LAYERS["met2"]))).merged()
    labels = [text for text in klayout.Texts(top.shapes(layout.find_layer(*LABEL["met2"]))).each()
              if text.string == "OUT8"]
    assert len(labels) == 1
    spot = labels[0].position()
    line = met2.interacting(klayout.Region(klayout.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1)))
    assert line.count() == 1
    shields = (met2 - line).interacting(line.sized(round(2 * MET2_GAP / micron)))

    area = (line & met1).area() * micron ** 2
    perimeter = line.perimeter() * micron
    facing = (line.edges() & shields.sized(round((MET2_GAP + 0.01) / micron))).length() * micron
    estimate = (area * MET2_ON_MET1 + perimeter * MET2_FRINGE
                + facing * MET2_SIDEWALL / (MET2_GAP + SIDEWALL_OFFSET)) / 1000
    assert 40 < facing < perimeter

    couplings, nets = reading.read_couplings(paths[1])
    reference = Reference(reading.core_rails(BiasTree.load(paths[2])), nets)
    extracted = reading.output_loads(couplings, reference)["OUT8"].vdd_nets["VDD"]
    assert 0.6 < extracted / estimate < 1.6, (extracted, estimate, area, perimeter, facing)
