import copy
import random
from pathlib import Path

import gdstk
import pytest

from aqueduct.layout.primitives import LABEL, LAYERS
from aqueduct.layout.shields import LINES, PLATE, main

ROOT = Path(__file__).resolve().parents[1]
CUT_BELOW = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}
WIRE = {"met1": 0.26, "met2": 0.26, "met3": 0.4, "met4": 0.4}
SHIELD = 0.3
RING = 0.5
PITCH = 3.0
START, END = 1.5, 21.5
PLACES = {"bias_core": (1, 1), "mirror_array": (13, 1)}


class Block:
    """A small bias_tree of a few shapes, each tagged so that a test can take it out or relabel it."""

    def __init__(self):
        self.shapes: list[tuple[str, str, str, tuple[float, float, float, float]]] = []
        self.labels: list[tuple[str, str, str, str, float, float]] = []
        self.cells = ["bias_core", "mirror_array"]

    def add(self, tag: str, cell: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.shapes.append((tag, cell, layer, (x0, y0, x1, y1)))

    def label(self, tag: str, cell: str, metal: str, text: str, x: float, y: float) -> None:
        self.labels.append((tag, cell, metal, text, x, y))

    def without(self, tag: str) -> "Block":
        block = copy.deepcopy(self)
        block.shapes = [shape for shape in block.shapes if shape[0] != tag]
        block.labels = [label for label in block.labels if label[0] != tag]
        return block

    def relabelled(self, prefix: str, text: str) -> "Block":
        block = copy.deepcopy(self)
        block.labels = [(tag, cell, metal, text if tag.startswith(prefix) else old, x, y)
                        for tag, cell, metal, old, x, y in block.labels]
        return block

    def write(self, path: Path, turned: bool = False) -> Path:
        """Writes the block, mirrored about the diagonal when turned, so that its lines run vertically."""

        def point(x: float, y: float) -> tuple[float, float]:
            return (y, x) if turned else (x, y)

        cells = {name: gdstk.Cell(name) for name in ("bias_tree", "bias_core", "mirror_array")}
        for _, cell, layer, (x0, y0, x1, y1) in self.shapes:
            number, datatype = LAYERS[layer]
            cells[cell].add(gdstk.rectangle(point(x0, y0), point(x1, y1), layer=number, datatype=datatype))
        for _, cell, metal, text, x, y in self.labels:
            number, texttype = LABEL[metal]
            cells[cell].add(gdstk.Label(text, point(x, y), layer=number, texttype=texttype))
        for name in self.cells:
            cells["bias_tree"].add(gdstk.Reference(cells[name], point(*PLACES[name])))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*cells.values())
        library.write_gds(str(path))
        return path


def tie(block: Block, tag: str, cell: str, x: float, y: float, net: str) -> None:
    for layer, half in (("licon", 0.085), ("li1", 0.165), ("mcon", 0.085), ("met1", 0.2)):
        block.add(tag, cell, layer, x - half, y - half, x + half, y + half)
    block.label(tag, cell, "met1", net, x, y)


def ring(block: Block, tag: str, cell: str, x0: float, y0: float, x1: float, y1: float, width: float = RING) -> None:
    block.add(f"{tag} bottom", cell, "tap", x0, y0, x1, y0 + width)
    block.add(f"{tag} top", cell, "tap", x0, y1 - width, x1, y1)
    block.add(f"{tag} left", cell, "tap", x0, y0, x0 + width, y1)
    block.add(f"{tag} right", cell, "tap", x1 - width, y0, x1, y1)


def draw_block(metal: str = "met2", space: float = 0.2, apart: tuple[str, str, float] | None = None) -> Block:
    block = Block()

    # mirror_array stand-in
    ring(block, "array ring", "mirror_array", 0, 0, 6, 6)
    tie(block, "array tie", "mirror_array", RING / 2, 3, "VSS")
    block.add("array diff", "mirror_array", "diff", 2, 2, 4, 4)

    # bias_core stand-in
    ring(block, "core ring", "bias_core", 0, 0, 10, 10)
    tie(block, "core tie", "bias_core", RING / 2, 5, "VSS")
    block.add("core diff", "bias_core", "diff", 2, 4, 3, 6)
    block.add("core nwell", "bias_core", "nwell", 5, 1.5, 9.5, 8.5)
    ring(block, "core nwell ring", "bias_core", 5.5, 2, 9, 8, 0.4)
    tie(block, "core nwell tie", "bias_core", 5.7, 5, "VDD")
    block.add("core pdiff", "bias_core", "diff", 6.5, 4, 8, 6)

    # block ring and lines
    ring(block, "block ring", "bias_tree", 0, 0, 23, 14 + len(LINES) * PITCH)
    tie(block, "block tie", "bias_tree", RING / 2, 12, "VSS")
    plate, cut = PLATE[metal], CUT_BELOW[metal]
    for index, (line, shield) in enumerate(LINES.items()):
        low = 14 + index * PITCH
        high = low + WIRE[metal]
        gaps = {side: apart[2] if apart and apart[:2] == (line, side) else space for side in ("below", "above")}
        block.add(line, "bias_tree", metal, START, low, END, high)
        block.label(line, "bias_tree", metal, line, START + 0.5, (low + high) / 2)
        bottom, top = low - gaps["below"] - SHIELD, high + gaps["above"] + SHIELD
        for side, y0, y1 in (("below", bottom, bottom + SHIELD), ("above", top - SHIELD, top)):
            tag = f"{line} shield {side}"
            block.add(tag, "bias_tree", metal, START, y0, END, y1)
            block.label(tag, "bias_tree", metal, shield, START + 0.5, (y0 + y1) / 2)
            for x in (START + 0.1, END - 0.25):
                block.add(f"{line} cut {side}", "bias_tree", cut, x, y0 + 0.075, x + 0.15, y0 + 0.225)
        block.add(f"{line} shield plate", "bias_tree", plate, START, bottom, END, top)
        block.label(f"{line} shield plate", "bias_tree", plate, shield, START + 0.5, (low + high) / 2)
    return block


def run(capsys, path: Path, *options: str) -> tuple[int, list[str]]:
    code = main([str(path), *options])
    return code, capsys.readouterr().out.splitlines()


def test_drawn_block_passes(tmp_path, capsys):
    code, lines = run(capsys, draw_block().write(tmp_path / "block.gds"))
    assert code == 0, lines
    assert "IREF met2 covered 100.0 % of 20.00 um: pass" in lines
    assert "OUT8 met2 covered 100.0 % of 20.00 um: pass" in lines
    for name, rail in (("array", "VSS"), ("core NMOS", "VSS"), ("core n-well", "VDD"), ("block", "VSS")):
        assert f"ring {name}: closed, {rail}: pass" in lines
    assert len(lines) == len(LINES) + 4 + 1
    assert lines[-1] == "shields: pass"


@pytest.mark.parametrize("side", ["below", "above"])
def test_missing_shield_fails(tmp_path, capsys, side):
    code, lines = run(capsys, draw_block().without(f"OUT1 shield {side}").write(tmp_path / "block.gds"))
    assert code == 1
    assert "OUT1 met2 covered 0.0 % of 20.00 um: fail" in lines
    assert "OUT2 met2 covered 100.0 % of 20.00 um: pass" in lines
    assert lines[-1] == "shields: fail"


def test_missing_plate_fails(tmp_path, capsys):
    code, lines = run(capsys, draw_block().without("IREF shield plate").write(tmp_path / "block.gds"))
    assert code == 1
    assert "IREF met2 covered 0.0 % of 20.00 um: fail" in lines


def test_shields_on_the_wrong_rail_fail(tmp_path, capsys):
    code, lines = run(capsys, draw_block().relabelled("OUT3 shield", "VSS").write(tmp_path / "block.gds"))
    assert code == 1
    assert "OUT3 met2 covered 0.0 % of 20.00 um: fail" in lines


def test_shorted_rails_fail(tmp_path, capsys):
    block = draw_block().relabelled("OUT4 shield plate", "VSS")
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert lines == ["short: VDD and VSS on one net", "shields: fail"]


def test_ring_with_a_gap_fails(tmp_path, capsys):
    block = draw_block().without("array ring top")
    block.add("array ring top", "mirror_array", "tap", 0, 5.5, 2.5, 6)
    block.add("array ring top", "mirror_array", "tap", 3.5, 5.5, 6, 6)
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert "ring array: open: fail" in lines
    assert "ring block: closed, VSS: pass" in lines


def test_ring_on_the_wrong_rail_fails(tmp_path, capsys):
    block = draw_block().relabelled("core nwell tie", "VSS")
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert "ring core n-well: closed, VSS: fail" in lines


def test_untied_ring_fails(tmp_path, capsys):
    code, lines = run(capsys, draw_block().without("array tie").write(tmp_path / "block.gds"))
    assert code == 1
    assert "ring array: closed, no label: fail" in lines


def test_missing_label_fails(tmp_path, capsys):
    block = draw_block()
    block.labels = [label for label in block.labels if label[3] != "NCAS"]
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert lines == ["no label names NCAS", "shields: fail"]


def test_label_off_its_metal_fails(tmp_path, capsys):
    block = draw_block()
    block.label("stray", "bias_tree", "met2", "VDD", 22.0, 2.0)
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert lines == ["label VDD on met2 at (22.000, 2.000) lies on no met2 shape", "shields: fail"]


def test_missing_cell_fails(tmp_path, capsys):
    block = draw_block()
    block.cells = ["bias_core"]
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert lines == ["ring array: no instance of mirror_array in bias_tree", "shields: fail"]


def test_missing_top_cell_fails(tmp_path, capsys):
    path = draw_block().write(tmp_path / "block.gds")
    code, lines = run(capsys, path, "--cell", "bias_trees")
    assert code == 1
    assert lines == [f"{path}: no cell bias_trees", "shields: fail"]


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0].startswith(f"{path}: unreadable")
    assert lines[-1] == "shields: fail"


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, lines = run(capsys, path)
    assert code == 1
    assert lines == [f"{path}: no such file", "shields: fail"]


def broken_shield(block: Block, line: str, start: float, end: float) -> Block:
    """The line's upper shield with no metal from start to end."""
    _, cell, layer, (x0, y0, x1, y1) = next(shape for shape in block.shapes if shape[0] == f"{line} shield above")
    block = block.without(f"{line} shield above")
    block.add(f"{line} shield above", cell, layer, x0, y0, start, y1)
    block.add(f"{line} shield above", cell, layer, end, y0, x1, y1)
    return block


@pytest.mark.parametrize("turned", [False, True])
def test_fraction_of_a_line_with_a_gap(tmp_path, capsys, turned):
    block = broken_shield(draw_block(), "OUT1", 10, 13)
    code, lines = run(capsys, block.write(tmp_path / "block.gds", turned))
    expected = 100 * (20 - 3) / 20
    assert expected == 85
    assert code == 1
    assert f"OUT1 met2 covered {expected:.1f} % of 20.00 um: fail" in lines


@pytest.mark.parametrize("gap, percent, code", [(1.0, "95.0", 0), (1.005, "94.9", 1)])
def test_pass_fraction_limit(tmp_path, capsys, gap, percent, code):
    block = broken_shield(draw_block(), "OUT2", 10, 10 + gap)
    verdict = "pass" if code == 0 else "fail"
    found, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert found == code
    assert f"OUT2 met2 covered {percent} % of 20.00 um: {verdict}" in lines


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("metal, distance, code", [
    ("met1", 0.28, 0), ("met1", 0.29, 1), ("met2", 0.28, 0), ("met2", 0.29, 1),
    ("met3", 0.6, 0), ("met3", 0.61, 1), ("met4", 0.6, 0), ("met4", 0.61, 1),
])
def test_shield_distance_limit(tmp_path, capsys, metal, distance, code, side):
    found, lines = run(capsys, draw_block(metal, apart=("OUT2", side, distance)).write(tmp_path / "block.gds"))
    assert found == code
    covered = "100.0 % of 20.00 um: pass" if code == 0 else "0.0 % of 20.00 um: fail"
    assert f"OUT2 {metal} covered {covered}" in lines


def test_line_on_two_metals(tmp_path, capsys):
    block = draw_block()
    block.add("IREF riser", "bias_tree", "via2", 21.2, 14.05, 21.4, 14.21)
    block.add("IREF riser", "bias_tree", "met3", 16.5, 14.0, 21.5, 14.3)
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 1
    assert "IREF met3+met2 covered 80.0 % of 25.00 um: fail" in lines


def test_landing_pad_is_left_out(tmp_path, capsys):
    block = draw_block()
    low = next(shape[3][1] for shape in block.shapes if shape[0] == "OUT5")
    block.add("OUT5 pad", "bias_tree", "met2", 11.0, low - 0.1, 11.4, low + 0.36)
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 0, lines
    assert "OUT5 met2 covered 100.0 % of 19.60 um: pass" in lines


@pytest.mark.parametrize("side", ["below", "above"])
def test_bump_needs_no_shield_on_its_line_side(tmp_path, capsys, side):
    block = draw_block()
    _, _, _, (_, low, _, high) = next(shape for shape in block.shapes if shape[0] == "OUT6")
    y0, y1 = (low - 0.1, low) if side == "below" else (high, high + 0.1)
    block.add("OUT6 bump", "bias_tree", "met2", 11.0, y0, 11.4, y1)
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 0, lines
    assert "OUT6 met2 covered 100.0 % of 20.40 um: pass" in lines


def test_capacitor_top_plate_is_apart_from_its_bottom_plate(tmp_path, capsys):
    block = draw_block()
    block.add("mim", "bias_tree", "met3", 2, 2, 6, 6)
    block.add("mim", "bias_tree", "capm", 2.5, 2.5, 5.5, 5.5)
    block.add("mim", "bias_tree", "via3", 3.5, 3.5, 3.7, 3.7)
    block.add("mim", "bias_tree", "met4", 2.5, 2.5, 5.5, 5.5)
    block.label("mim", "bias_tree", "met3", "VSS", 2.2, 2.2)
    block.label("mim", "bias_tree", "met4", "VDD", 4, 4)
    code, lines = run(capsys, block.write(tmp_path / "block.gds"))
    assert code == 0, lines


def test_the_built_block_passes(capsys):
    code, lines = run(capsys, ROOT / "build" / "gds" / "bias_tree.gds")
    assert code == 0, "\n".join(lines)


# copies of the built block, each damaged in one place

BUILT = ROOT / "build" / "gds" / "bias_tree.gds"


def damaged(tmp_path: Path, change) -> Path:
    """A copy of the built block with `change(layout, top)` applied to its top cell."""
    import klayout.db as db

    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make views first")
    layout = db.Layout()
    layout.read(str(BUILT))
    top = layout.cell("bias_tree")
    change(db, layout, top)
    path = tmp_path / "bias_tree.gds"
    layout.write(str(path))
    return path


def line_box(db, layout, top, net: str, metal: str):
    """The longest top-cell shape on `metal` under the label of `net`, in database units."""
    index = layout.find_layer(*LAYERS[metal])
    labels = [text for text in db.Texts(top.shapes(layout.find_layer(*LABEL[metal]))).each() if text.string == net]
    assert labels, f"no {net} label on {metal} in the built block"
    shapes = db.Region(top.shapes(index)).merged().decompose_convex_to_region().each()
    boxes = [piece.bbox() for piece in shapes if not (db.Region(piece) & db.Region(db.Box(labels[0].position(), labels[0].position()).enlarged(1))).is_empty()]
    assert boxes, f"{net}'s label lies on no {metal} shape in the top cell"
    return max(boxes, key=lambda box: max(box.width(), box.height()))


def cut(db, layout, top, metal: str, box) -> None:
    index = layout.find_layer(*LAYERS[metal])
    kept = db.Region(top.shapes(index)) - db.Region(box)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)


def beside(box, dbu: float, reach: float):
    """The strip right of a vertical line, `reach` um wide."""
    import klayout.db as db

    return db.Box(box.right + 1, box.bottom, box.right + round(reach / dbu), box.top)


def test_built_block_without_one_shield_fails(tmp_path, capsys):
    def change(db, layout, top):
        line = line_box(db, layout, top, "OUT4", "met2")
        cut(db, layout, top, "met2", beside(line, layout.dbu, 0.6))

    code, lines = run(capsys, damaged(tmp_path, change))
    assert code == 1
    assert next(line for line in lines if line.startswith("OUT4 ")).endswith(": fail")
    assert next(line for line in lines if line.startswith("OUT1 ")).endswith(": pass")


def test_built_block_without_one_plate_fails(tmp_path, capsys):
    def change(db, layout, top):
        line = line_box(db, layout, top, "IREF", "met3")
        cut(db, layout, top, "met2", line.enlarged(round(0.5 / layout.dbu), 0))

    code, lines = run(capsys, damaged(tmp_path, change))
    assert code == 1
    assert next(line for line in lines if line.startswith("IREF ")).endswith(": fail")


def test_built_block_with_a_shield_on_the_wrong_rail_fails(tmp_path, capsys):
    def change(db, layout, top):
        # the VDD pour beside OUT6 cut free of the rest and named VSS
        line = line_box(db, layout, top, "OUT6", "met2")
        strip = beside(line, layout.dbu, 0.6)
        for y in (strip.bottom + round(2 / layout.dbu), strip.top - round(2 / layout.dbu)):
            cut(db, layout, top, "met2", db.Box(strip.left, y, strip.right, y + round(0.3 / layout.dbu)))
        where = db.Trans(line.right + round(0.37 / layout.dbu), strip.center().y)
        top.shapes(layout.find_layer(*LABEL["met2"])).insert(db.Text("VSS", where))

    code, lines = run(capsys, damaged(tmp_path, change))
    assert code == 1
    assert next(line for line in lines if line.startswith("OUT6 ")).endswith(": fail")


def test_built_block_with_a_gap_in_its_ring_fails(tmp_path, capsys):
    def change(db, layout, top):
        # 1 um of the bottom side under the empty part of the band
        width = round(1.0 / layout.dbu)
        x = round(0.7 * layout.cell("bias_tree").bbox().width())
        for layer in ("tap", "li1", "met1"):
            cut(db, layout, top, layer, db.Box(x, 0, x + width, round(0.6 / layout.dbu)))

    code, lines = run(capsys, damaged(tmp_path, change))
    assert code == 1
    assert "ring block: open: fail" in lines
    assert "ring array: closed, VSS: pass" in lines
    assert [line for line in lines if line.endswith(": fail")] == ["ring block: open: fail", "shields: fail"]


def test_built_block_without_a_line_label_fails(tmp_path, capsys):
    def change(db, layout, top):
        index = layout.find_layer(*LABEL["met3"])
        texts = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == "NCAS"]
        assert texts
        for shape in texts:
            top.shapes(index).erase(shape)

    code, lines = run(capsys, damaged(tmp_path, change))
    assert code == 1
    assert lines == ["NCAS is not labelled in bias_tree itself", "shields: fail"]


def test_built_block_cut_short_fails(tmp_path, capsys):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make views first")
    data = BUILT.read_bytes()
    path = tmp_path / "bias_tree.gds"
    path.write_bytes(data[: len(data) // 2])
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1] == "shields: fail"


def test_built_block_with_an_unknown_net_fails(tmp_path, capsys):
    def change(db, layout, top):
        line = line_box(db, layout, top, "OUT2", "met2")
        top.shapes(layout.find_layer(*LABEL["met2"])).insert(db.Text("OUT9", db.Trans(line.center())))

    code, lines = run(capsys, damaged(tmp_path, change))
    assert code == 1
    assert lines == ["unknown net OUT9 labelled in bias_tree", "shields: fail"]
