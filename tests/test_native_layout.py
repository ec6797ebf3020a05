import math

import pytest

from aqueduct.diffusion import FINGER_W_MAX, fingered
from aqueduct.layout.device_cells import DEVICE_CELLS
from aqueduct.layout.primitives import GRID, STRIPE, STRIPE_SPACE, TILE_GAP, LayoutError
from aqueduct.layout.transistors import HVI_SPACE, LVID_ENCLOSE_GATE, LVTN_ENCLOSE_GATE, least_width, native_tile

SIZES = [(4.2, 0.9, 1), (0.42, 0.5, 1), (6.0, 0.6, 3), (8.0, 0.5, 2), (20.0, 0.905, 2)]


def shapes(tile, layer):
    return [rect for rect in tile.drawing.rects if rect.layer == layer]


def gates(tile):
    """(x0, y0, x1, y1) of each place where poly crosses the diffusion, from the left."""
    (diff,) = shapes(tile, "diff")
    found = []
    for poly in shapes(tile, "poly"):
        box = (max(poly.x0, diff.x0), max(poly.y0, diff.y0), min(poly.x1, diff.x1), min(poly.y1, diff.y1))
        if box[2] > box[0] and box[3] > box[1]:
            found.append(box)
    return sorted(found)


def inside(box, outer, margin=0.0):
    x0, y0, x1, y1 = box
    return (x0 - outer.x0 >= margin - GRID / 2 and y0 - outer.y0 >= margin - GRID / 2
            and outer.x1 - x1 >= margin - GRID / 2 and outer.y1 - y1 >= margin - GRID / 2)


@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_drawn_gates_as_requested(w, l, fingers):
    drawn = gates(native_tile(w, l, "D", "G", "S", fingers))
    assert len(drawn) == fingers
    for x0, y0, x1, y1 in drawn:
        assert math.isclose(y1 - y0, w / fingers, abs_tol=GRID)
        assert math.isclose(x1 - x0, l, abs_tol=GRID)


@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_drawn_junctions_are_the_netlist_ones(w, l, fingers):
    tile = native_tile(w, l, "D", "G", "S", fingers)
    (diff,) = shapes(tile, "diff")
    cuts = [0.0] + [x for x0, _, x1, _ in gates(tile) for x in (x0 - diff.x0, x1 - diff.x0)] + [diff.x1 - diff.x0]
    width = diff.y1 - diff.y0
    area, perimeter = {"D": 0.0, "S": 0.0}, {"D": 0.0, "S": 0.0}
    for start, end in zip(cuts[0::2], cuts[1::2]):
        nets = {rect.net for rect in shapes(tile, "licon") if start <= rect.x0 - diff.x0 < end and rect.y0 >= diff.y0}
        (net,) = nets
        area[net] += width * (end - start)
        perimeter[net] += 2 * (width + end - start)
    junctions = fingered(w, fingers)
    for drawn, wanted in ((area["D"], junctions.ad), (area["S"], junctions.as_),
                          (perimeter["D"], junctions.pd), (perimeter["S"], junctions.ps)):
        assert math.isclose(drawn, wanted, rel_tol=1e-6)


@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_tile_keeps_the_row_contract(w, l, fingers):
    tile = native_tile(w, l, "D", "G", "S", fingers)
    drawing = tile.drawing
    for rect in drawing.rects:
        assert -GRID / 2 <= rect.x0 and rect.x1 <= drawing.width + GRID / 2
        assert -GRID / 2 <= rect.y0 and rect.y1 <= drawing.height + GRID / 2
    assert not [rect for rect in drawing.rects if rect.layer in ("met2", "via")]
    columns = sorted(tile.terminals, key=lambda terminal: terminal.x0)
    assert len(columns) == fingers + 2
    assert all(math.isclose(column.x1 - column.x0, STRIPE, abs_tol=1e-9) for column in columns)
    assert all(right.x0 - left.x1 >= STRIPE_SPACE - 1e-9 for left, right in zip(columns, columns[1:]))
    for cut in shapes(tile, "mcon") + shapes(tile, "met1"):
        assert any(column.x0 <= cut.x0 and cut.x1 <= column.x1 and column.y0 <= cut.y0 and cut.y1 <= column.y1
                   and column.net == cut.net for column in columns)


@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_gates_on_thick_oxide_under_the_native_marker(w, l, fingers):
    tile = native_tile(w, l, "D", "G", "S", fingers)
    (hvi,), (lvtn,), (lvid,) = shapes(tile, "hvi"), shapes(tile, "lvtn"), shapes(tile, "lvid")
    for gate in gates(tile):
        assert inside(gate, hvi) and inside(gate, lvtn, LVTN_ENCLOSE_GATE) and inside(gate, lvid, LVID_ENCLOSE_GATE)
    box = (0.0, 0.0, tile.drawing.width, tile.drawing.height)
    assert min(hvi.x0 - box[0], hvi.y0 - box[1], box[2] - hvi.x1, box[3] - hvi.y1) >= HVI_SPACE - TILE_GAP - GRID / 2


def test_sizes_on_the_limits_draw():
    for w, l, fingers in [(least_width(), 0.5, 1), (4.2, 0.905, 1), (FINGER_W_MAX, 0.5, 1), (100.8, 0.5, 12)]:
        assert len(gates(native_tile(w, l, "D", "G", "S", fingers))) == fingers


@pytest.mark.parametrize("w, l, fingers", [
    (0.42 - GRID, 0.5, 1), (4.2, 0.5 - GRID, 1), (4.2, 0.91, 1),
    (FINGER_W_MAX + GRID, 0.5, 1), (101.2, 0.5, 11), (4.2, 0.9, 0),
])
def test_sizes_past_the_limits_raise(w, l, fingers):
    with pytest.raises(LayoutError):
        native_tile(w, l, "D", "G", "S", fingers)


@pytest.mark.parametrize("w, l, fingers, nets", [
    ("4.2", 0.9, 1, ("D", "G", "S")), (4.2, None, 1, ("D", "G", "S")), (math.nan, 0.9, 1, ("D", "G", "S")),
    (4.2, 0.9, 1.0, ("D", "G", "S")), (4.2, 0.9, True, ("D", "G", "S")), (4.2, 0.9025, 1, ("D", "G", "S")),
    (4.205, 0.9, 2, ("D", "G", "S")), (4.2, 0.9, 1, ("D", "", "S")), (4.2, 0.9, 1, ("D", "G", None)),
])
def test_garbled_arguments_raise(w, l, fingers, nets):
    with pytest.raises(LayoutError):
        native_tile(w, l, *nets, fingers)


def test_missing_argument_fails():
    with pytest.raises(TypeError):
        native_tile(4.2, 0.9, "D", "G")


def test_every_cell_draws_inside_its_outline():
    for name, draw in DEVICE_CELLS.items():
        drawing = draw()
        assert drawing.name == name
        assert drawing.pins
        assert max(rect.x1 for rect in drawing.rects) <= drawing.width + GRID / 2
        assert max(rect.y1 for rect in drawing.rects) <= drawing.height + GRID / 2
