import re
from pathlib import Path

import pytest

from aqueduct.layout.device_cells import DEVICE_CELLS
from aqueduct.layout.passives import PIECE_MIN, TRIM_W_MIN, drawn_trim, trim_tile
from aqueduct.layout.primitives import GRID, STRIPE, STRIPE_SPACE, LayoutError

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"trim_narrow": (0.42, 20.0, 5), "trim_wide": (1.0, 30.0, 3)}


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_drawn_length_is_the_sized_one(cell):
    w, piece, count = CELLS[cell]
    length, pieces = drawn_trim(DEVICE_CELLS[cell]())
    assert pieces == count
    assert abs(length - count * piece) <= GRID


def test_one_piece_short_is_caught():
    w, piece, count = CELLS["trim_narrow"]
    length, pieces = drawn_trim(trim_tile(w, piece, count - 1, "TOP", "BOTTOM").drawing)
    assert pieces == count - 1
    assert abs(length - (count - 1) * piece) <= GRID

    # the comparison with the sized length must fail for it
    assert not abs(length - count * piece) <= GRID


@pytest.mark.parametrize("w, piece, count", [
    (TRIM_W_MIN - GRID, 20.0, 5),
    (1.0, PIECE_MIN - GRID, 3),
    (1.0, 30.0, 0),
])
def test_sizes_past_the_limits_raise(w, piece, count):
    with pytest.raises(LayoutError):
        trim_tile(w, piece, count, "TOP", "BOTTOM")


def test_sizes_at_the_limits_draw():
    assert drawn_trim(trim_tile(TRIM_W_MIN, PIECE_MIN, 1, "TOP", "BOTTOM").drawing) == (PIECE_MIN, 1)


@pytest.mark.parametrize("arguments", [
    ("0.42", 20.0, 5, "TOP", "BOTTOM"),
    (0.42, 20.0, 2.5, "TOP", "BOTTOM"),
    (0.42, 20.0, 5, "TOP", None),
])
def test_garbled_arguments_fail(arguments):
    with pytest.raises(LayoutError):
        trim_tile(*arguments)


def test_missing_argument_fails():
    with pytest.raises(TypeError):
        trim_tile(0.42, 20.0, 5, "TOP")


@pytest.mark.parametrize("w, piece", [(0.42, 20.0025), (0.4225, 20.0)])
def test_off_grid_sizes_raise(w, piece):
    with pytest.raises(LayoutError):
        trim_tile(w, piece, 5, "TOP", "BOTTOM")


def test_shorted_ends_raise():
    with pytest.raises(LayoutError):
        trim_tile(0.42, 20.0, 5, "VSS", "VSS")


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_met1_stays_in_the_columns(count):
    tile = trim_tile(1.0, 2.5, count, "TOP", "BOTTOM")
    drawing = tile.drawing
    assert [terminal.net for terminal in tile.terminals] == ["BOTTOM", "TOP"]
    for rect in drawing.rects:
        assert 0 <= rect.x0 and rect.x1 <= drawing.width + 1e-9
        assert 0 <= rect.y0 and rect.y1 <= drawing.height + 1e-9
    for rect in (rect for rect in drawing.rects if rect.layer == "met1"):
        assert any(t.x0 - 1e-9 <= rect.x0 and rect.x1 <= t.x1 + 1e-9 for t in tile.terminals)
    left, right = sorted(tile.terminals, key=lambda terminal: terminal.x0)
    assert left.x1 - left.x0 == pytest.approx(STRIPE)
    assert right.x0 - left.x1 >= STRIPE_SPACE - 1e-9
    assert not {"met2", "via"} & {rect.layer for rect in drawing.rects}


@pytest.mark.xdist_group("signoff_extract")
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cell_matches_its_schematic(cell, extract_cell):
    result = extract_cell(cell)
    assert result.returncode == 0, result.stdout + result.stderr

    # every piece extracts at its drawn w and l
    w, piece, count = CELLS[cell]
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    sizes = re.findall(r"sky130_fd_pr__res_generic_nd w=(\S+) l=(\S+)", text)
    assert len(sizes) == count
    assert all(float(width) == pytest.approx(w) and float(length) == pytest.approx(piece) for width, length in sizes)
