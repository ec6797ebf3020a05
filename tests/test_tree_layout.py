from dataclasses import replace

import pytest

from aqueduct import layout, lef
from aqueduct.layout import bias_tree
from aqueduct.layout.primitives import LayoutError, Pin


@pytest.fixture(scope="module")
def drawn(sized_tree):
    return layout.draw_bias_tree(sized_tree)


def test_ports_are_pins_on_met3_along_the_bottom_edge(drawn, sized_tree):
    names = {pin.name for pin in drawn.pins}
    assert names == set(sized_tree.ports)
    for pin in drawn.pins:
        assert pin.layer == "met3" and pin.y0 == 0.0 and pin.y1 == bias_tree.PIN_HEIGHT
    outputs = [next(pin for pin in drawn.pins if pin.name == f"OUT{k}") for k in range(1, 9)]
    assert [pin.x0 for pin in outputs] == sorted(pin.x0 for pin in outputs)


def test_lines_are_labelled_in_the_top_cell(drawn):
    labelled = {name for name, *_ in drawn.labels}
    assert {"IREF", "NCAS"} | {f"OUT{k}" for k in range(1, 9)} <= labelled


def test_core_and_array_are_cells_of_their_own(drawn):
    cells = drawn.cells()
    assert [cell.name for cell in cells] == ["bias_tree", "bias_core", "mirror_array"]
    assert {reference.cell.name for reference in cells[0].references} == {"bias_core", "mirror_array"}


def test_core_sits_on_the_array_inside_the_outline(drawn):
    (core, core_x, core_y), (array, array_x, array_y) = drawn.instances
    assert core.name == "bias_core" and array.name == "mirror_array"
    assert array_y + array.height <= core_y
    assert core_x + core.width <= drawn.width and core_y + core.height <= drawn.height
    assert array_x + array.width <= core_x + core.width
    assert drawn.width * drawn.height <= 20000


def test_every_metal_of_the_lef_is_covered(drawn):
    text = lef.write(drawn)
    assert "CLASS BLOCK" in text
    for metal in ("met1", "met2", "met3"):
        assert f"LAYER {metal} ;" in text.split("OBS", 1)[1]


def test_pins_out_of_order_are_refused(sized_tree, monkeypatch):
    original = bias_tree.draw_bias_core

    def swapped(core):
        drawing = original(core)
        pins = {pin.name: pin for pin in drawing.pins if pin.layer == "met3"}
        iref, ncas = pins["IREF"], pins["NCAS"]
        drawing.pins = [pin for pin in drawing.pins if pin.name not in ("IREF", "NCAS")]
        drawing.pins += [Pin("IREF", "met3", ncas.x0, ncas.y0, ncas.x1, ncas.y1), Pin("NCAS", "met3", iref.x0, iref.y0, iref.x1, iref.y1)]
        return drawing

    monkeypatch.setattr(bias_tree, "draw_bias_core", swapped)
    with pytest.raises(LayoutError, match="not in that order"):
        layout.draw_bias_tree(sized_tree)


def test_ncas_pin_too_near_iref_is_refused(sized_tree, monkeypatch):
    original = bias_tree.draw_bias_core

    def near(core):
        drawing = original(core)
        iref = next(pin for pin in drawing.pins if pin.name == "IREF")
        drawing.pins = [pin if pin.name != "NCAS" else replace(pin, x0=iref.x1 + 1.15, x1=iref.x1 + 1.55) for pin in drawing.pins]
        return drawing

    monkeypatch.setattr(bias_tree, "draw_bias_core", near)
    with pytest.raises(LayoutError, match="no room for a VSS shield"):
        layout.draw_bias_tree(sized_tree)


def test_pour_fills_round_a_line_and_ties_each_island():
    drawing = layout.Drawing("pour")
    ties = []
    line = (2.0, 0.0, 2.4, 5.0)
    layout.contacts.pour(drawing, "met3", (0.0, 0.0, 5.0, 5.0), [line], 0.4,
                         "VSS", lambda d, x, y, net: ties.append((x, y, net)))
    area = sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in drawing.rects)
    assert area == pytest.approx(25.0 - 1.2 * 5.0)
    assert all(r.x1 <= 1.6 + 1e-9 or r.x0 >= 2.8 - 1e-9 for r in drawing.rects)
    assert len(ties) == 2 and {net for *_, net in ties} == {"VSS"}


@pytest.mark.parametrize("apart, refused", [(0.3, False), (0.295, True)])
def test_a_pin_moves_only_where_no_other_met3_lies(apart, refused):
    from aqueduct.layout.bias_core import PIN_HEIGHT, step_pin
    from aqueduct.layout.rows import SPINE

    drawing = layout.Drawing("core")
    drawing.add("met3", 1.0 - SPINE / 2, PIN_HEIGHT, 1.0 + SPINE / 2, 20.0, "NCAS")
    beside = 1.8 + SPINE / 2 + apart
    drawing.add("met3", beside, 0.0, beside + 0.4, 20.0, "s2")
    if refused:
        with pytest.raises(LayoutError, match="no room under the rows to move the pin of NCAS beside s2"):
            step_pin(drawing, "NCAS", 1.0, 0.8)
    else:
        assert step_pin(drawing, "NCAS", 1.0, 0.8) == pytest.approx(1.8)
        assert [rect.y0 for rect in drawing.rects if rect.net == "NCAS"][-1] == 0.0
