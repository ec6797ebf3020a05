"""Records every ngspice run of a sizer, keyed by its deck, for tests/test_sizer_split.py.

replay.json.gz and bias_tree_before_split.json were written by this script
run on an export of commit 2bc5b56, the last commit before the sizer became
a package:

    git archive 2bc5b56 --prefix=before-split/ | tar -x -C ..
    build/venv/bin/python tests/cases/sizer/record.py ../before-split
"""
import sys
from pathlib import Path

tree = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(tree / "src"))
sys.path.insert(1, str(Path(__file__).resolve().parents[2]))

import aqueduct  # noqa: E402

if not Path(aqueduct.__file__).is_relative_to(tree):
    sys.exit(f"aqueduct was imported from {aqueduct.__file__}, not from {tree}")

from aqueduct import cli  # noqa: E402
from spice_replay import Recorder  # noqa: E402

out = Path(__file__).resolve().parent
recorder = Recorder()
recorder.install()
status = cli.main(["size", "--tables", str(tree / "tables"), "--out", str(out / "bias_tree_before_split.json")])
recorder.save(out / "replay.json.gz")
print(f"{len(recorder.order)} runs, {len(recorder.runs)} distinct decks")
sys.exit(status)
