import subprocess
import threading
from pathlib import Path

import pytest

from aqueduct import spice
from aqueduct.spice import SpiceError


def divider(extra_control: str = "") -> str:
    return "\n".join(
        [
            "* divider",
            "v1 top 0 1.2",
            "r1 top mid 1k",
            "r2 mid 0 2k",
            ".control",
            "op",
            "let mid_v = v(mid)",
            "print mid_v",
            extra_control,
            ".endc",
            ".end",
        ]
    )


# ngspice runs

def test_divider_figure(tmp_path):
    figures = spice.run(divider(), workdir=tmp_path, expect=["mid_v"])
    assert figures == {"mid_v": [pytest.approx(0.8, rel=1e-9)]}
    assert (tmp_path / spice.DECK_NAME).is_file()
    assert "mid_v" in (tmp_path / spice.DECK_NAME).with_suffix(".log").read_text()


def test_repeated_figure_keeps_order():
    deck = divider("let mid_v = v(top)\nprint mid_v")
    assert spice.run(deck)["mid_v"] == [pytest.approx(0.8), pytest.approx(1.2)]


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="does not parse"):
        spice.run(divider('echo "mid_v = 0.8V"'), workdir=tmp_path)


def test_empty_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="does not parse"):
        spice.run(divider('echo "gain ="'), workdir=tmp_path)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match="not available"):
        spice.run(divider("print nothere"), workdir=tmp_path)


def test_missing_expected_name_fails(tmp_path):
    with pytest.raises(SpiceError, match="gain"):
        spice.run(divider(), workdir=tmp_path, expect=["mid_v", "gain"])


def test_size_outside_bin_fails(kit, tmp_path):
    deck = "\n".join(
        [
            "* outside a bin",
            spice.library_line(kit, "tt"),
            "ib 0 gate 1u",
            "xm1 gate gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=25",
            ".control",
            "op",
            "let vgs = v(gate)",
            "print vgs",
            ".endc",
            ".end",
        ]
    )
    with pytest.raises(SpiceError, match="valid modelname"):
        spice.run(deck, workdir=tmp_path, expect=["vgs"])


def test_no_convergence_fails(tmp_path):
    deck = "\n".join(
        [
            "* no dc solution",
            "b1 0 node i=1+v(node)*v(node)",
            "r1 node 0 1",
            ".control",
            "op",
            "let vn = v(node)",
            "print vn",
            ".endc",
            ".end",
        ]
    )
    with pytest.raises(SpiceError):
        spice.run(deck, workdir=tmp_path)


def test_floating_node_fails(tmp_path):
    deck = "\n".join(
        [
            "* floating node",
            "v1 top 0 1",
            "r1 top mid 1k",
            "c1 mid float 1p",
            "r2 float other 1k",
            ".control",
            "op",
            "let mid_v = v(mid)",
            "print mid_v",
            ".endc",
            ".end",
        ]
    )
    with pytest.raises(SpiceError, match="singular matrix"):
        spice.run(deck, workdir=tmp_path)


def test_ngspice_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not found"):
        spice.run(divider())


# parsing and helpers

def test_parse_figures():
    text = "Circuit: * x\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\na = 1.5e-03\nb = -2\na = .25\n"
    assert spice.parse_figures(text) == {"a": [1.5e-3, 0.25], "b": [-2.0]}


@pytest.mark.parametrize("line", ["a = nan", "a = 1_000", "a = 1.2.3", "a = ", "a = 0.8 V"])
def test_parse_figures_rejects(line):
    with pytest.raises(SpiceError):
        spice.parse_figures(line)


def test_error_lines_allow():
    text = "Fatal error: w perturbed\nsens done\n"
    assert spice.error_lines(text) == ["Fatal error: w perturbed"]
    assert spice.error_lines(text, allow=["perturbed"]) == []


def test_library_line(kit):
    assert spice.library_line(kit, "tt_mm") == f'.lib "{kit.library}" tt_mm'


# continuous models of a library section

def test_continuous_models_give_the_full_section_result(kit):
    circuit = ["v1 a 0 0.6", "xm1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1",
               "xr1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10", "v2 b 0 0",
               ".control", "op", "let id = -i(v1)", "print id", ".endc", ".end"]
    full = spice.run("\n".join(["* full section", spice.library_line(kit, "ss"), ".temp 85"] + circuit), expect=["id"])
    part = spice.run("\n".join(["* continuous models", *spice.continuous_lines(kit, "ss"), ".temp 85"] + circuit),
                     expect=["id"])
    assert part["id"][0] == pytest.approx(full["id"][0], rel=1e-9)


def test_continuous_models_of_a_missing_section_fail(kit):
    with pytest.raises(SpiceError, match="nokit"):
        spice.continuous_lines(kit, "nokit")


# spicelib

def mirror_deck(kit) -> str:
    return "\n".join([
        "* nfet mirror",
        spice.library_line(kit, "tt"),
        "vdd vdd 0 1.2",
        "ib vdd gate 1u",
        "xm1 gate gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2",
        "xm2 out gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2",
        "vout vdd out 0",
        ".control",
        "op",
        "let vgs = v(gate)",
        "let iout = i(vout)",
        "print vgs iout",
        ".endc",
        ".end",
    ])


def test_spicelib_run_equals_plain_ngspice(kit, tmp_path):
    deck = mirror_deck(kit)
    through = spice.run(deck, workdir=tmp_path / "spicelib", expect=["vgs", "iout"])

    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / "deck.sp").write_text(deck + "\n")
    (plain / ".spiceinit").write_text(spice.SPICEINIT)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=plain, capture_output=True, text=True)
    assert output.returncode == 0
    direct = spice.parse_figures(output.stdout)
    assert through == direct


def test_no_compatibility_mode(tmp_path):
    spice.run(divider(), workdir=tmp_path)
    assert spice.KitNgspice._compatibility_mode is None
    assert "No compatibility mode selected" in (tmp_path / "deck.log").read_text()


def test_control_deck_runs_once(tmp_path):
    spice.run(divider(), workdir=tmp_path)
    assert (tmp_path / "deck.log").read_text().count("Doing analysis") == 1


def test_raw_of_a_deck_without_control(tmp_path):
    deck = "\n".join(["* divider op", "v1 top 0 1.2", "r1 top mid 1k", "r2 mid 0 2k", ".op", ".end"])
    result = spice.run_deck(deck, workdir=tmp_path, raw=True)
    assert result.raw.get_trace("v(mid)").get_wave()[0] == pytest.approx(0.8)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SpiceError, match="no raw file"):
        spice.run_deck(divider(), workdir=tmp_path, raw=True)


@pytest.mark.parametrize("damage", ["head -c 300 deck.raw > cut.raw", "echo garbled > cut.raw"])
def test_garbled_raw_fails(tmp_path, damage):
    deck = divider(f"write {spice.RAW_NAME}\nshell {damage}\nshell mv cut.raw {spice.RAW_NAME}")
    with pytest.raises(SpiceError, match="does not read"):
        spice.run_deck(deck, workdir=tmp_path, raw=True)


def test_raw_without_an_expected_vector_fails(tmp_path):
    deck = divider(f"write {spice.RAW_NAME} mid")
    assert spice.run_deck(deck, workdir=tmp_path / "a", raw=True, raw_expect=["v(mid)"]).raw
    with pytest.raises(SpiceError, match="lacks v.nothere."):
        spice.run_deck(deck, workdir=tmp_path / "b", raw=True, raw_expect=["v(mid)", "v(nothere)"])


def test_run_many_keeps_order(tmp_path):
    decks = [divider(f"let top_v = {value}\nprint top_v") for value in (3, 1, 2)]
    results = spice.run_many(decks, folder=tmp_path, jobs=2, expect=["top_v"])
    assert [result.figures["top_v"][0] for result in results] == [3, 1, 2]
    assert len({result.folder for result in results}) == 3


def test_run_many_fails_with_one_bad_run(tmp_path):
    decks = [divider(), divider("print nothere"), divider()]
    with pytest.raises(SpiceError, match="run001"):
        spice.run_many(decks, folder=tmp_path, jobs=2)


def test_run_many_names_each_deck(tmp_path):
    decks = [divider("let a_v = 1\nprint a_v"), divider("let b_v = 2\nprint b_v")]
    results = spice.run_many(decks, folder=tmp_path / "good", jobs=2, expect_each=[["a_v"], ["b_v"]])
    assert [sorted(result.figures) for result in results] == [["a_v", "mid_v"], ["b_v", "mid_v"]]
    with pytest.raises(SpiceError, match="b_v"):
        spice.run_many(decks, folder=tmp_path / "swapped", jobs=2, expect_each=[["b_v"], ["a_v"]])
    with pytest.raises(SpiceError, match="1 name lists for 2 decks"):
        spice.run_many(decks, folder=tmp_path / "short", jobs=2, expect_each=[["a_v"]])


# scheduling, counting and failed runs

WAIT_S = 30.0


def missing_include() -> str:
    return divider().replace("* divider", '* missing include\n.include "nothere.sp"')


def held_simulator(count: int, fault: type[BaseException] | None = None):
    """A stand-in ngspice whose run of deck N waits until the test sets gates[N]."""

    class Held(spice.KitNgspice):
        gates = [threading.Event() for _ in range(count)]
        started = [threading.Event() for _ in range(count)]
        finished = [threading.Event() for _ in range(count)]
        lock = threading.Lock()
        active = 0
        peak = 0

        @classmethod
        def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
                exe_log=False) -> int:
            netlist = Path(netlist_file)
            index = int(netlist.parent.name.removeprefix("run"))
            with cls.lock:
                cls.active += 1
                cls.peak = max(cls.peak, cls.active)
            cls.started[index].set()
            released = cls.gates[index].wait(timeout=WAIT_S)
            netlist.with_suffix(".log").write_text(f"held_index = {index}\n")
            with cls.lock:
                cls.active -= 1
            cls.finished[index].set()
            if fault is not None and index == 0:
                raise fault()
            return 0 if released else 1

    return Held


def in_background(call):
    outcome = {}

    def target():
        try:
            outcome["value"] = call()
        except BaseException as error:
            outcome["error"] = error

    thread = threading.Thread(target=target, daemon=True)
    thread.start()
    return thread, outcome


def test_next_deck_starts_when_one_ends(tmp_path, monkeypatch):
    held = held_simulator(3)
    monkeypatch.setattr(spice, "_simulator", lambda: held)
    batch, outcome = in_background(
        lambda: spice.run_many([divider()] * 3, folder=tmp_path, jobs=2, expect=["held_index"]))
    try:
        assert held.started[0].wait(timeout=WAIT_S) and held.started[1].wait(timeout=WAIT_S)
        assert not held.started[2].is_set()
        held.gates[0].set()
        assert held.started[2].wait(timeout=WAIT_S)
        assert not held.finished[1].is_set()
        assert held.peak == 2
    finally:
        for gate in held.gates:
            gate.set()
    batch.join(timeout=WAIT_S)
    assert not batch.is_alive()
    assert "error" not in outcome
    assert [run.figures["held_index"] for run in outcome["value"]] == [[0], [1], [2]]
    assert held.peak == 2


@pytest.mark.filterwarnings("ignore::pytest.PytestUnhandledThreadExceptionWarning")
def test_run_whose_thread_dies_gives_its_worker_back(tmp_path, monkeypatch):
    # SystemExit gets past spicelib's except clause, so deck 0 never calls back
    held = held_simulator(2, fault=SystemExit)
    monkeypatch.setattr(spice, "_simulator", lambda: held)
    for gate in held.gates:
        gate.set()
    batch, outcome = in_background(lambda: spice.run_many([divider()] * 2, folder=tmp_path, jobs=1))
    assert held.started[1].wait(timeout=WAIT_S)
    batch.join(timeout=WAIT_S)
    assert not batch.is_alive()
    assert isinstance(outcome.get("error"), SpiceError)
    assert "code -1" in str(outcome["error"]) and "run000" in str(outcome["error"])
    assert held.peak == 1


@pytest.mark.parametrize("failing", [False, True])
def test_run_many_counts_each_deck(tmp_path, failing):
    decks = [divider(), missing_include() if failing else divider(), divider()]
    before = spice.decks_run()
    if failing:
        with pytest.raises(SpiceError, match="run001"):
            spice.run_many(decks, folder=tmp_path, jobs=2)
    else:
        spice.run_many(decks, folder=tmp_path, jobs=2)
    assert spice.decks_run() == before + 3


@pytest.mark.parametrize("failing", [False, True])
def test_run_deck_counts_its_deck(tmp_path, failing):
    before = spice.decks_run()
    if failing:
        with pytest.raises(SpiceError):
            spice.run_deck(missing_include(), workdir=tmp_path)
    else:
        spice.run_deck(divider(), workdir=tmp_path)
    assert spice.decks_run() == before + 1


def test_run_many_names_the_log_of_a_failed_run(tmp_path):
    with pytest.raises(SpiceError, match="exited with code 1") as caught:
        spice.run_many([divider(), missing_include(), divider()], folder=tmp_path, jobs=2)
    error = caught.value
    # spicelib renames the log of a run that exits non-zero
    assert error.workdir == tmp_path / "run001"
    assert error.log_file == tmp_path / "run001" / "deck.fail"
    assert error.log_file.is_file()
    assert f"(run folder {error.workdir}, log {error.log_file})" in str(error)


def test_run_deck_names_the_log_of_a_failed_run(tmp_path):
    with pytest.raises(SpiceError, match="exited with code 1") as caught:
        spice.run_deck(missing_include(), workdir=tmp_path)
    assert caught.value.log_file == tmp_path / "deck.log"
    assert caught.value.log_file.is_file()
    assert f"log {tmp_path / 'deck.log'}" in str(caught.value)


def test_run_without_a_log_names_its_console_output(tmp_path):
    deck = divider("shell rm -f deck.log")
    with pytest.raises(SpiceError, match="wrote no log") as caught:
        spice.run_deck(deck, workdir=tmp_path)
    assert caught.value.log_file == tmp_path / "deck.exe.log"


def test_unknown_control_command_fails(tmp_path):
    # ngspice 45 prints "no such command available" for it and still exits 0
    with pytest.raises(spice.SpiceError, match="no such command"):
        spice.run(divider("nosuchcommand"), workdir=tmp_path, expect=["mid_v"])


def test_reused_folder_judges_only_its_own_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_many([divider(".include missing_file.spice")], folder=tmp_path, jobs=1)
    assert list(tmp_path.glob("run000/deck.fail")) or list(tmp_path.glob("run000/deck.log"))
    runs = spice.run_many([divider()], folder=tmp_path, jobs=1, expect=["mid_v"])
    assert runs[0].figures["mid_v"] == [pytest.approx(0.8)]
