# Deliberate test bug: the first output of the mirror array keeps one of its two segments in the
# sized object, so the netlist, the layout and the extraction all carry it at half width. Its
# current falls to about half of the others, and the output window row must fail after extraction.
import json
import sys
from pathlib import Path

path = Path(sys.argv[1])
sized = json.loads(path.read_text())
sized["array"]["unit_segments"] = {"1": 1}
path.write_text(json.dumps(sized, indent=2) + "\n")
