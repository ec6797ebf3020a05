import json
from pathlib import Path

import pytest

from aqueduct.sizing import size_bias_tree, size_mirror_array
from aqueduct.sizing.headroom import BEFORE_CROSSINGS

from spice_replay import Replayer, ReplayError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizer"


def test_split_sizer_gives_the_record_of_the_sizer_before_the_split(kit, monkeypatch):
    # the recording holds every run of the sizer before the split, which
    # judged headroom at the process corners with nominal resistors only and
    # kept the array cascode at 0.5 um or longer
    replay = Replayer(CASES / "replay.json.gz")
    replay.install(monkeypatch)
    array = size_mirror_array(kit)
    tree = size_bias_tree(kit, ROOT / "tables", array=array, jobs=1, log=lambda _: None,
                          plan=BEFORE_CROSSINGS)
    text = json.dumps(tree.to_dict(), indent=2) + "\n"
    assert text == (CASES / "bias_tree_before_split.json").read_text()
    assert set(replay.asked) == set(replay.runs)


def test_replay_fails_on_a_deck_it_never_saw(monkeypatch):
    from aqueduct import spice

    replay = Replayer(CASES / "replay.json.gz")
    replay.install(monkeypatch)
    with pytest.raises(ReplayError, match="not in the recording"):
        spice.run_many(["* nokit deck\n.end\n"], folder=Path("unused"), jobs=1)
