import random
import subprocess
import tomllib
from pathlib import Path
from xml.etree import ElementTree

import gdstk
import pytest

from aqueduct.layout import DEVICE_CELLS
from aqueduct.layout.primitives import Rect

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "capm.drc"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
}
CATEGORIES = {f"capm.10.{layer}" for layer in LAYERS}


class RuleError(Exception):
    pass


def run_rule(gds: Path, cell: str, report: Path) -> dict[str, int]:
    """Markers by category of rules/capm.drc on one cell, run the way sign-off runs its own decks."""
    # KLayout takes a relative report path from the layout's folder, so every path goes in whole
    report = report.resolve()
    report.unlink(missing_ok=True)
    argv = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={cell}",
            "-rd", f"report={report}"]
    done = subprocess.run(argv, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise RuleError(f"klayout exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"no readable report in {report}: {error}") from None
    if root.findtext("top-cell") != cell or root.find("items") is None:
        raise RuleError(f"{report} is no report on {cell}")

    counts = {entry.findtext("name"): 0 for entry in root.iterfind(".//categories/category")}
    if not counts:
        raise RuleError(f"{report} declares no rule")
    for item in root.iterfind("items/item"):
        category = item.findtext("category", "").strip("'\"")
        if category not in counts:
            raise RuleError(f"marker in undeclared category {category!r}")
        counts[category] += 1
    return counts


def capm_box(drawing) -> tuple[float, float, float, float]:
    (capm,) = [rect for rect in drawing.rects if rect.layer == "capm"]
    return capm.x0, capm.y0, capm.x1, capm.y1


def mim_copy(path: Path, shapes=lambda x0, y0, x1, y1: []) -> Path:
    """The one-device MIM cell as `aqueduct build` draws it, with (layer, box) shapes added by gdstk."""
    drawing = DEVICE_CELLS["mim_single"]()
    cell = drawing.cell()
    for layer, (left, bottom, right, top) in shapes(*capm_box(drawing)):
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def failing(counts: dict[str, int]) -> dict[str, int]:
    return {category: count for category, count in counts.items() if count}


def test_declares_every_layer(tmp_path):
    counts = run_rule(mim_copy(tmp_path / "mim.gds"), "mim_single", tmp_path / "mim.lyrdb")
    assert set(counts) == CATEGORIES


def test_built_mim_cell_passes(tmp_path):
    counts = run_rule(mim_copy(tmp_path / "mim.gds"), "mim_single", tmp_path / "mim.lyrdb")
    assert failing(counts) == {}


# one layer partly under the capm
PARTLY = {
    "diff_half": ("diff", lambda x0, y0, x1, y1: [("diff", (x0 - 1, y0 - 1, (x0 + x1) / 2, y1 + 1))]),
    "met1_stripe": ("met1", lambda x0, y0, x1, y1: [("met1", (x0 - 2, (y0 + y1) / 2 - 0.5, x1 + 2, (y0 + y1) / 2 + 0.5))]),
    "nwell_corner": ("nwell", lambda x0, y0, x1, y1: [("nwell", (x0 - 3, y0 - 3, x0 + 2, y0 + 2))]),
    "tap_edge": ("tap", lambda x0, y0, x1, y1: [("tap", (x1 - 0.5, y0 + 2, x1 + 1, y0 + 3))]),
    "poly_gate": ("poly", lambda x0, y0, x1, y1: [("poly", (x0 + 3, y0 - 1, x0 + 4, y1 + 1))]),
    "li1_island": ("li1", lambda x0, y0, x1, y1: [("li1", (x0 + 2, y0 + 2, x0 + 3, y0 + 3))]),
    "diff_inside_by_one_step": ("diff", lambda x0, y0, x1, y1: [
        ("poly", (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)),
        ("diff", (x0 + 0.005, y0 - 1, x1 + 1, y1 + 1)),
    ]),
}


@pytest.mark.parametrize("case", PARTLY)
def test_partly_under_fails(tmp_path, case):
    layer, shapes = PARTLY[case]
    counts = run_rule(mim_copy(tmp_path / f"{case}.gds", shapes), "mim_single", tmp_path / f"{case}.lyrdb")
    assert set(failing(counts)) == {f"capm.10.{layer}"}


# layers that cover the capm whole, or only abut it
WHOLE = {
    "moscap_channel": lambda x0, y0, x1, y1: [
        ("diff", (x0 - 1, y0 - 1, x1 + 1, y1 + 1)),
        ("poly", (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)),
    ],
    "diff_coincident": lambda x0, y0, x1, y1: [("diff", (x0, y0, x1, y1))],
    "diff_outside_by_one_step": lambda x0, y0, x1, y1: [
        ("poly", (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)),
        ("diff", (x0 - 0.005, y0 - 1, x1 + 1, y1 + 1)),
    ],
    "met1_halves_meeting_under": lambda x0, y0, x1, y1: [
        ("met1", (x0 - 1, y0 - 1, (x0 + x1) / 2, y1 + 1)),
        ("met1", ((x0 + x1) / 2, y0 - 1, x1 + 1, y1 + 1)),
    ],
    "li1_abutting": lambda x0, y0, x1, y1: [("li1", (x1, y0, x1 + 2, y1))],
}


@pytest.mark.parametrize("case", WHOLE)
def test_whole_or_absent_passes(tmp_path, case):
    counts = run_rule(mim_copy(tmp_path / f"{case}.gds", WHOLE[case]), "mim_single", tmp_path / f"{case}.lyrdb")
    assert failing(counts) == {}


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(11).randbytes(4096))
    with pytest.raises(RuleError):
        run_rule(gds, "mim_single", tmp_path / "garbled.lyrdb")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError):
        run_rule(tmp_path / "missing.gds", "mim_single", tmp_path / "missing.lyrdb")


def test_wrong_top_cell_fails(tmp_path):
    with pytest.raises(RuleError):
        run_rule(mim_copy(tmp_path / "mim.gds"), "nocell", tmp_path / "nocell.lyrdb")


# the bypass unit: a MIM in a MOS capacitor's channel

def stacked_copy(path: Path, change=lambda rect: rect, extra=()) -> Path:
    """The stacked bypass unit as `aqueduct build` draws it, each rect passed through `change`."""
    drawing = DEVICE_CELLS["mim_on_nfet"]()
    drawing.rects = [change(rect) for rect in drawing.rects] + list(extra)
    drawing.write_gds(path)
    return path


def test_stacked_unit_passes(tmp_path):
    counts = run_rule(stacked_copy(tmp_path / "unit.gds"), "mim_on_nfet", tmp_path / "unit.lyrdb")
    assert failing(counts) == {}


def test_stacked_capm_moved_across_the_diffusion_edge_fails(tmp_path):
    moved = stacked_copy(tmp_path / "moved.gds", lambda rect: rect.moved(0.0, 1.0) if rect.layer == "capm" else rect)
    counts = run_rule(moved, "mim_on_nfet", tmp_path / "moved.lyrdb")
    assert "capm.10.diff" in failing(counts)


def test_stacked_capm_over_a_met1_stripe_fails(tmp_path):
    (capm,) = [rect for rect in DEVICE_CELLS["mim_on_nfet"]().rects if rect.layer == "capm"]
    middle = (capm.y0 + capm.y1) / 2
    stripe = Rect("met1", capm.x0 - 1, middle - 0.2, capm.x0 + 3, middle + 0.2, "VSS")
    counts = run_rule(stacked_copy(tmp_path / "stripe.gds", extra=[stripe]), "mim_on_nfet", tmp_path / "stripe.lyrdb")
    assert set(failing(counts)) == {"capm.10.met1"}


# every drawn cell that sign-off judges, as just built

def drawn_cells() -> list[str]:
    config = tomllib.loads((ROOT / "signoff" / "bias_tree.toml").read_text())
    cells = list(config["library"]["cells"])
    cells += [cell["name"] for cell in config["cell"] if cell.get("layout", None) != ""]
    return list(dict.fromkeys(cells))


@pytest.mark.parametrize("cell", drawn_cells())
def test_every_built_cell_holds_the_rule(tmp_path, cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    counts = run_rule(gds, cell, tmp_path / f"{cell}.lyrdb")
    assert failing(counts) == {}


def test_the_built_core_is_judged():
    assert "bias_core" in drawn_cells()
