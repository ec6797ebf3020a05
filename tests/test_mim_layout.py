import pytest

from aqueduct.layout.passives import (
    CAPM_ENCLOSE_VIA3, CAPM_TO_MET3, MET3_ENCLOSE_CAPM, MET4_ENCLOSE_VIA3, MIM_MAX, MIM_MIN, VIA3_SPACE, drawn_units,
    mim_array,
)
from aqueduct.layout.primitives import GRID, Drawing, LayoutError


@pytest.mark.parametrize("w, l, columns, rows", [(10, 10, 1, 1), (10, 10, 2, 2), (4, 6, 1, 1), (2, 30, 3, 1)])
def test_drawn_units_as_requested(w, l, columns, rows):
    array = mim_array(w, l, columns, rows, "top", "bottom")
    assert drawn_units(array.drawing) == [(w, l)] * (columns * rows)


def test_units_drawn_too_close_merge():
    drawing = Drawing("merged")
    drawing.add("capm", 0, 0, 10, 10)
    drawing.add("capm", 10, 0, 20, 10)
    assert drawn_units(drawing) == [(20, 10)]


def test_landing_clear_of_plate():
    array = mim_array(10, 10, 2, 2, "top", "bottom")
    plate, landing = array.bottom_plate, array.top_landing
    capm_x1 = max(rect.x1 for rect in array.drawing.rects if rect.layer == "capm")
    assert landing.x0 - capm_x1 >= CAPM_TO_MET3 - GRID / 2
    assert landing.x0 - plate.x1 >= CAPM_TO_MET3 - MET3_ENCLOSE_CAPM - GRID / 2
    assert landing.x1 == array.drawing.width
    assert (plate.y0, plate.y1) == (landing.y0, landing.y1)


def test_every_cut_under_met4():
    drawing = mim_array(4, 6, 2, 1, "top", "bottom").drawing
    sheet = next(rect for rect in drawing.rects if rect.layer == "met4")
    for cut in (rect for rect in drawing.rects if rect.layer == "via3"):
        assert cut.x0 - sheet.x0 >= MET4_ENCLOSE_VIA3 - GRID / 2
        assert sheet.x1 - cut.x1 >= MET4_ENCLOSE_VIA3 - GRID / 2
        assert cut.y0 - sheet.y0 >= MET4_ENCLOSE_VIA3 - GRID / 2
        assert sheet.y1 - cut.y1 >= MET4_ENCLOSE_VIA3 - GRID / 2


@pytest.mark.parametrize("w, l", [(7.345, 13.005), (2.005, 29.995)])
def test_cuts_keep_their_space_on_odd_sizes(w, l):
    drawing = mim_array(w, l, 1, 1, "top", "bottom").drawing
    capm = next(rect for rect in drawing.rects if rect.layer == "capm")
    cuts = [rect for rect in drawing.rects if rect.layer == "via3" and rect.x1 <= capm.x1]
    for axis in (0, 1):
        edges = sorted({(cut.x0, cut.x1) if axis == 0 else (cut.y0, cut.y1) for cut in cuts})
        low, high = (capm.x0, capm.x1) if axis == 0 else (capm.y0, capm.y1)
        assert edges[0][0] - low >= CAPM_ENCLOSE_VIA3 - GRID / 2
        assert high - edges[-1][1] >= CAPM_ENCLOSE_VIA3 - GRID / 2
        assert all(after[0] - before[1] >= VIA3_SPACE - GRID / 2 for before, after in zip(edges, edges[1:]))


def test_sizes_on_the_limits_draw():
    for side in (MIM_MIN, MIM_MAX):
        assert drawn_units(mim_array(side, side, 1, 1, "top", "bottom").drawing) == [(side, side)]


@pytest.mark.parametrize("w, l, columns, rows", [
    (MIM_MIN - GRID, 10, 1, 1), (MIM_MAX + GRID, 10, 1, 1),
    (10, MIM_MIN - GRID, 1, 1), (10, MIM_MAX + GRID, 1, 1),
    (10, 10, 0, 1), (10, 10, 1, 0),
])
def test_sizes_past_the_limits_raise(w, l, columns, rows):
    with pytest.raises(LayoutError):
        mim_array(w, l, columns, rows, "top", "bottom")


@pytest.mark.parametrize("w, l, columns, rows, top, bottom", [
    ("10", 10, 1, 1, "top", "bottom"), (10, None, 1, 1, "top", "bottom"), (10.002, 10, 1, 1, "top", "bottom"),
    (float("nan"), 10, 1, 1, "top", "bottom"), (10, 10, 1.5, 1, "top", "bottom"), (10, 10, 1, True, "top", "bottom"),
    (10, 10, 1, 1, "", "bottom"), (10, 10, 1, 1, "top", "top"),
])
def test_garbled_arguments_raise(w, l, columns, rows, top, bottom):
    with pytest.raises(LayoutError):
        mim_array(w, l, columns, rows, top, bottom)


def test_missing_argument_fails():
    with pytest.raises(TypeError):
        mim_array(10, 10, 1, 1, "top")
