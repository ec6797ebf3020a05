import re
from pathlib import Path

import pytest

from aqueduct.layout.device_cells import DEVICE_CELLS
from aqueduct.layout.passives import MIN_BODY, drawn_bodies, xhigh_chain
from aqueduct.layout.primitives import STRIPE, STRIPE_SPACE, LayoutError

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# w, l, segments of each cell as sized
SIZES = {
    "xhigh_leak": (0.35, 33.92, 4),
    "xhigh_core": (1.41, 13.8, 1),
    "xhigh_bias": (0.69, 16.28, 1),
}

# licons a head may hold, rpm.1g to rpm.1k
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


@pytest.mark.parametrize("cell", SIZES)
def test_bodies_are_drawn_as_sized(cell):
    w, l, segments = SIZES[cell]
    bodies = drawn_bodies(DEVICE_CELLS[cell]())
    assert len(bodies) == segments + 2
    for width, length in bodies:
        assert abs(width - w) <= GRID
        assert abs(length - l) <= GRID


def test_three_segments_are_told_from_four():
    w, l, segments = SIZES["xhigh_leak"]
    sized = drawn_bodies(xhigh_chain(w, l, segments, "ls", "VSS").drawing)
    short = drawn_bodies(xhigh_chain(w, l, 3, "ls", "VSS").drawing)
    assert len(sized) - 2 == segments
    assert len(short) - 2 != segments


@pytest.mark.parametrize("w", [0.345, 0.355, 0.5, 5.735, 6.0])
def test_width_off_the_kit_list_is_refused(w):
    with pytest.raises(LayoutError, match="fixed widths"):
        xhigh_chain(w, 5.0, 1, "a", "b")


def test_shortest_body():
    xhigh_chain(0.35, MIN_BODY, 1, "a", "b")
    with pytest.raises(LayoutError, match="shortest body"):
        xhigh_chain(0.35, MIN_BODY - GRID, 1, "a", "b")


def test_no_segments_is_refused():
    xhigh_chain(0.35, 5.0, 1, "a", "b")
    with pytest.raises(LayoutError, match="segments"):
        xhigh_chain(0.35, 5.0, 0, "a", "b")


@pytest.mark.parametrize("arguments", [
    ("0.35", 5.0, 1, "a", "b"),
    (0.35, float("nan"), 1, "a", "b"),
    (0.35, 5.0, 2.5, "a", "b"),
    (0.35, 5.0, True, "a", "b"),
    (0.35, 5.0, 1, "", "b"),
    (0.35, 5.0, 1, "a b", "c"),
    (0.35, 5.0, 1, "a", "a"),
])
def test_garbled_argument_fails(arguments):
    with pytest.raises(LayoutError):
        xhigh_chain(*arguments)


def test_missing_argument_fails():
    with pytest.raises(TypeError):
        xhigh_chain(0.35, 5.0, 1, "a")


@pytest.mark.parametrize("w", SLOTS)
def test_each_head_holds_its_slots(w):
    drawing = xhigh_chain(w, 2.0, 1, "a", "b").drawing
    slots = [rect for rect in drawing.rects if rect.layer == "licon"]
    assert len(slots) == 3 * 2 * SLOTS[w]
    for slot in slots:
        assert sorted([round(slot.x1 - slot.x0, 3), round(slot.y1 - slot.y0, 3)]) == [0.19, 2.0]


@pytest.mark.parametrize("segments, nets", [
    (1, ("a", "b", "VSS")), (2, ("a", "b", "VSS")), (3, ("a", "b", "d")), (4, ("ls", "VSS", "VSS")), (2, ("VSS", "b", "VSS")),
])
def test_met1_stays_in_the_columns(segments, nets):
    tile = xhigh_chain(0.69, 3.0, segments, *nets)
    drawing, columns = tile.drawing, tile.terminals
    assert sorted(column.net for column in columns) == sorted(set(nets))
    assert not [rect for rect in drawing.rects if rect.layer in ("via", "met2")]
    for rect in drawing.rects:
        assert -1e-9 <= rect.x0 and rect.x1 <= drawing.width + 1e-9
        assert -1e-9 <= rect.y0 and rect.y1 <= drawing.height + 1e-9
    for column in columns:
        assert column.x1 - column.x0 == pytest.approx(STRIPE)
    ordered = sorted(columns, key=lambda column: column.x0)
    for one, other in zip(ordered, ordered[1:]):
        assert other.x0 - one.x1 >= STRIPE_SPACE - 1e-9
    li = [rect for rect in drawing.rects if rect.layer == "li1"]
    for rect in drawing.rects:
        if rect.layer not in ("met1", "mcon"):
            continue
        column = next(column for column in columns if column.x0 - 1e-9 <= rect.x0 and rect.x1 <= column.x1 + 1e-9)
        assert rect.net == column.net
        if rect.layer == "mcon":
            assert any(pad.net == rect.net and pad.x0 <= rect.x0 and rect.x1 <= pad.x1 and pad.y0 <= rect.y0 and rect.y1 <= pad.y1
                       for pad in li)


@pytest.mark.xdist_group("signoff_extract")
@pytest.mark.parametrize("cell", SIZES)
def test_cell_matches_its_schematic(cell, extract_cell):
    result = extract_cell(cell)
    assert result.returncode == 0, result.stdout + result.stderr
    w, l, segments = SIZES[cell]
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    lengths = [float(value) for value in re.findall(r"^X\S*\s.*\bl=(\S+)", text, re.M)]
    assert len(lengths) == segments + 2
    assert all(abs(length - l) <= GRID for length in lengths)
