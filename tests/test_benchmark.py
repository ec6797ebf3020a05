import json
from pathlib import Path

import pytest

from aqueduct.analysis.benchmark import BenchmarkError, choose_chunk, recorded_chunk
from aqueduct import cli

ROOT = Path(__file__).resolve().parents[1]

@pytest.mark.parametrize("reverse", [False, True])
def test_least_cpu_wins_in_both_orders(reverse):
    times = {1: 30.0, 5: 13.2, 20: 52.3}
    if reverse:
        times = dict(reversed(list(times.items())))
    assert choose_chunk(times) == 5


@pytest.mark.parametrize("single, chunk", [(12.58, 5), (12.56, 1)])
def test_near_tie_goes_to_the_larger_chunk(single, chunk):
    # 13.2 / 1.05 = 12.571: a single run any faster than that wins outright
    assert choose_chunk({1: single, 5: 13.2}) == chunk


@pytest.mark.parametrize("times", [{}, {0: 1.0}, {5: 0.0}, {5: float("nan")}, {5: -1.0}, {True: 1.0}, {5: "13"}])
def test_choice_refuses_garbled_timings(times):
    with pytest.raises(BenchmarkError):
        choose_chunk(times)


def record(tmp_path, chosen=5, rows=((1, 12.8), (5, 13.2), (20, 52.3))):
    path = tmp_path / "benchmark.json"
    path.write_text(json.dumps({"chunks": [{"chunk": c, "cpu_s": t} for c, t in rows], "chosen_chunk": chosen}))
    return path


def test_recorded_chunk_reads_its_choice(tmp_path):
    assert recorded_chunk(record(tmp_path)) == 5


def test_recorded_chunk_refuses_a_choice_its_timings_do_not_make(tmp_path):
    with pytest.raises(BenchmarkError, match="own timings"):
        recorded_chunk(record(tmp_path, chosen=20))


@pytest.mark.parametrize("text", ["", "{", "[]", '{"chunks": []}', '{"chosen_chunk": 5}',
                                  '{"chunks": [{"chunk": 5}], "chosen_chunk": 5}'])
def test_recorded_chunk_refuses_a_garbled_record(tmp_path, text):
    path = tmp_path / "benchmark.json"
    path.write_text(text)
    with pytest.raises(BenchmarkError):
        recorded_chunk(path)


def test_recorded_chunk_refuses_a_missing_record(tmp_path):
    with pytest.raises(BenchmarkError, match="missing"):
        recorded_chunk(tmp_path / "benchmark.json")


def test_committed_record_chooses_a_chunk():
    assert recorded_chunk(ROOT / "tables" / "benchmark.json") >= 1


def test_mismatch_command_fails_without_a_record(tmp_path, capsys):
    assert cli.main(["mismatch", "--benchmark", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 1
    assert "missing" in capsys.readouterr().err


def sized_with(cost):
    return {"core": {"predicted": {"cost": cost}}}


def test_sizer_cost_reads_its_stages():
    from aqueduct.analysis.benchmark import sizer_cost

    cost = {"stages": {"headroom": {"decks": 500, "cpu_s": 900.0}, "window": {"decks": 84, "cpu_s": 60.5}},
            "decks": 584, "cpu_s": 960.5, "most_decks": 1200}
    assert sizer_cost(sized_with(cost)) == {"decks": 584, "cpu_s": 960.5, "stages": {
        "headroom": {"decks": 500, "cpu_s": 900.0}, "window": {"decks": 84, "cpu_s": 60.5}}}


@pytest.mark.parametrize("sized", [
    {},
    sized_with({"stages": {}, "decks": 0, "cpu_s": 0.0}),
    sized_with({"stages": {"headroom": {"decks": 500, "cpu_s": 1.0}}, "decks": 501, "cpu_s": 1.0}),
    sized_with({"stages": {"headroom": {"decks": "many", "cpu_s": 1.0}}, "decks": 1, "cpu_s": 1.0}),
])
def test_sizer_cost_refuses_a_missing_or_garbled_record(sized):
    from aqueduct.analysis.benchmark import BenchmarkError, sizer_cost

    with pytest.raises(BenchmarkError):
        sizer_cost(sized)
