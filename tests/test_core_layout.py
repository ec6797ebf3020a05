import json
import math
from dataclasses import replace

import pytest

from aqueduct.blocks import BiasTree
from aqueduct.devices import Mosfet, Resistor, trim_length, trim_pieces
from aqueduct.layout import bias_core
from aqueduct.layout.matching import centroids, check_centroids, check_covered_alike, check_pitch, gate_areas
from aqueduct.layout.primitives import GRID, Drawing, LayoutError, Rect, Terminal, Tile
from aqueduct.layout.transistors import check_mosfet, finger_tile, mosfet_tile
from aqueduct.layout.rows import Row
from aqueduct.netlist import core_instances
from aqueduct.sizing.draft import drawn


@pytest.fixture(scope="module")
def core(sized_tree):
    return sized_tree.core


@pytest.fixture(scope="module")
def drawing(core):
    return bias_core.draw_bias_core(core)


# generators past the kit's range

def test_pfet_under_the_least_length_fails():
    with pytest.raises(LayoutError, match="L 0.345 um"):
        mosfet_tile(Mosfet("p", "pfet_01v8_lvt", 2.0, 0.345), "D", "G", "S")
    mosfet_tile(Mosfet("p", "pfet_01v8_lvt", 2.0, 0.35), "D", "G", "S")


def test_finger_under_the_least_width_fails():
    with pytest.raises(LayoutError, match="least width"):
        check_mosfet("nfet_01v8_lvt", 0.8, 1.0, 2)
    check_mosfet("nfet_01v8_lvt", 0.84, 1.0, 2)


def test_unknown_kind_and_garbled_sizes_fail():
    with pytest.raises(LayoutError, match="no generator"):
        check_mosfet("nokit_nfet", 1.0, 1.0, 1)
    for w, l, fingers in ((math.nan, 1.0, 1), (1.0, -1.0, 1), (1.0, 1.0, 0), (1.0, 1.0, 1.5)):
        with pytest.raises(LayoutError):
            check_mosfet("nfet_01v8_lvt", w, l, fingers)


def test_strips_and_gates_must_agree():
    with pytest.raises(LayoutError, match="strips"):
        finger_tile("nfet_01v8_lvt", 1.0, 1.0, ["D", "S"], ["G", "G"])
    with pytest.raises(LayoutError, match="one net"):
        finger_tile("nfet_01v8_lvt", 1.0, 1.0, ["D", "S", "D"], ["G", "H"])


def test_gate_column_over_a_short_gate_fails():
    strips, gates = ["S", "S", "D", "S", "S"], ["S", "G", "G", "S"]
    with pytest.raises(LayoutError, match="at least"):
        finger_tile("pfet_01v8_lvt", 1.0, 0.5, strips, gates, gate_over=1)
    finger_tile("pfet_01v8_lvt", 1.0, 0.6, strips, gates, gate_over=1)


# matched groups, measured on the drawn shapes

@pytest.mark.parametrize("region,names", [("pair", ("m1", "m2_1")), ("mirror", bias_core.MIRROR)])
def test_matched_groups_share_one_centroid(drawing, core, region, names):
    parts = {part.name: part for part in core_instances(core)}
    found = centroids(drawing, tuple(parts[name].nets[0] for name in names), drawing.regions[region])
    xs = [x for x, _ in found.values()]
    ys = [y for _, y in found.values()]
    assert max(xs) - min(xs) <= GRID and max(ys) - min(ys) <= GRID, found


def test_a_moved_unit_fails(core):
    units = [f"m2_{k}" for k in range(1, core.k + 1)]
    moved = [units[0], "m1"] + units[1:]
    with pytest.raises(LayoutError, match="centroid"):
        bias_core.draw_bias_core(core, pair_order=moved)


def test_a_repeated_mirror_order_fails(core):
    pairs = core.pmos.fingers // 2
    with pytest.raises(LayoutError, match="centroid"):
        bias_core.draw_bias_core(core, mirror_orders=[list(bias_core.MIRROR)] * pairs)


def test_centroid_check_picks_the_worst_in_either_order():
    near = {"a": (1.0, 2.0), "b": (1.0 + GRID, 2.0)}
    check_centroids(near)
    for found in ({"a": (1.0, 2.0), "b": (1.0 + 2 * GRID, 2.0)}, {"b": (1.0 + 2 * GRID, 2.0), "a": (1.0, 2.0)},
                  {"a": (1.0, 2.0), "b": (1.0, 2.0 - 2 * GRID)}):
        with pytest.raises(LayoutError):
            check_centroids(found)


# trims

def test_every_trim_adds_up_to_its_sized_length(core):
    parts = {part.name: part for part in core_instances(core)}
    for tag, sized in (("Rt", core.trim), ("rb1t", core.rb_trim), ("rbnt", core.rn_trim), ("rpt", core.rp_trim)):
        tile = bias_core.trim_group(parts, tag, sized)
        length, count = bias_core.drawn_trim(tile.drawing)
        assert count == sized.pieces()[0]
        assert abs(length - sized.l) <= GRID * (1 + 1e-6)


def test_a_trim_one_piece_short_fails(core):
    count, piece = core.rn_trim.pieces()
    short = bias_core.trim_tile(core.rn_trim.w, piece, count - 1, "a", "b")
    with pytest.raises(LayoutError, match="sized"):
        bias_core.check_trim(short, core.rn_trim)


def test_a_trim_off_the_piece_grid_fails():
    with pytest.raises(ValueError, match="equal pieces"):
        Resistor("trim", "res_generic_nd", 1.0, 259.735).pieces()


# the sized object

def test_missing_sized_object_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        BiasTree.load(tmp_path / "bias_tree.json")


def test_garbled_sized_object_fails(tmp_path, sized_tree):
    path = tmp_path / "bias_tree.json"
    path.write_text('{"block": "bias_tree", "core": ')
    with pytest.raises(json.JSONDecodeError):
        BiasTree.load(path)
    data = sized_tree.to_dict()
    del data["core"]["copy"]
    path.write_text(json.dumps(data))
    with pytest.raises(KeyError):
        BiasTree.load(path)


def test_sized_object_with_an_undrawable_device_fails(core):
    with pytest.raises(LayoutError):
        bias_core.draw_bias_core(replace(core, copy=replace(core.copy, l=0.3)))


# routing

def row_of(references, rail):
    drawing = Drawing("tile")
    drawing.width, drawing.height = 3.0, 1.0
    terminals = [Terminal(net, x, x + 0.32, 0.0, 0.5) for net, x in (("a", 0.0), ("b", 1.0), ("c", 2.0))]
    return Row("test", [Tile(drawing, terminals)], rail, references=references)


def test_tracks_of_the_two_rails_keep_a_slot_apart():
    references = {"a": "VSS", "b": "VDD", "c": "VSS"}
    assert row_of(references, "VSS").slots() == {"a": 0, "c": 1, "b": 3}
    assert row_of(references, "VDD").slots() == {"b": 0, "a": 2, "c": 3}
    assert row_of({}, "VSS").slots() == {"a": 0, "b": 1, "c": 2}


def test_lines_follow_the_rail_of_the_gates_they_drive(core):
    found = bias_core.references(core)
    assert {net: found[net] for net in ("PG", "PC", "ng", "nc1", "NCAS", "IREF", "p3", "d1")} == {
        "PG": "VDD", "PC": "VDD", "ng": "VSS", "nc1": "VSS", "NCAS": "VSS", "IREF": "VSS", "p3": "VDD", "d1": "VSS"}


def test_trim_pieces_step_past_the_longest_piece():
    assert trim_pieces(33.0) == (1, 33.0)
    assert trim_pieces(33.01) == (2, 16.505)
    assert trim_length(33.01) == 33.01
    assert trim_length(259.735) == 259.72
    for garbled in (math.nan, -1.0, 0.0):
        with pytest.raises(ValueError):
            trim_pieces(garbled)


def test_fingers_are_drawn_on_the_grid():
    device = drawn(Mosfet("pmos", "pfet_01v8_lvt", 44.12, 8.0), drain_inner=True)
    assert (device.fingers, device.w) == (6, 44.13)
    assert drawn(Mosfet("nmos", "nfet_01v8_lvt", 10.81, 4.0)).w == 10.81


# covers and dummies of the matched groups, measured on the drawn shapes

def live_pair_gates(drawing, core):
    fingers = core.nmos.fingers
    return gate_areas(drawing, drawing.regions["pair"])[fingers:-fingers]


def test_matched_groups_are_covered_alike(drawing, core):
    check_covered_alike(drawing, "pair", live_pair_gates(drawing, core))
    check_covered_alike(drawing, "mirror", gate_areas(drawing, drawing.regions["mirror"]))


def test_a_pair_unit_under_met4_fails(drawing, core):
    gates = live_pair_gates(drawing, core)
    for index in (0, len(gates) - 1):
        covered = Drawing("covered", rects=drawing.rects + [Rect("met4", *gates[index], "IREF")])
        with pytest.raises(LayoutError, match="met4"):
            check_covered_alike(covered, "pair", gates)


def test_a_dummy_one_grid_step_off_the_pitch_fails(core, monkeypatch):
    original = bias_core.framed

    def moved(tile, like):
        framed = original(tile, like)
        shifted = Drawing(framed.drawing.name)
        shifted.place(framed.drawing, GRID, 0.0)
        shifted.width, shifted.height = framed.drawing.width, framed.drawing.height
        terminals = [replace(t, x0=t.x0 + GRID, x1=t.x1 + GRID) for t in framed.terminals]
        return Tile(shifted, terminals, framed.well)

    monkeypatch.setattr(bias_core, "framed", moved)
    with pytest.raises(LayoutError, match="pitch"):
        bias_core.draw_bias_core(core)


def test_pitch_check_finds_a_step_off_at_either_end():
    check_pitch("row", [0.0, 6.04, 12.08, 18.12])
    for starts in ([0.0, 6.04 + GRID, 12.08, 18.12], [0.0, 6.04, 12.08, 18.12 - GRID]):
        with pytest.raises(LayoutError, match="pitch"):
            check_pitch("row", starts)
    with pytest.raises(LayoutError):
        check_pitch("row", [0.0, 6.04])


def test_cover_check_picks_the_unlike_gate_in_either_order():
    gates = [(0.0, 0.0, 1.0, 1.0), (2.0, 0.0, 3.0, 1.0)]
    alike = Drawing("alike", rects=[Rect("met3", -1.0, 0.5, 4.0, 1.5)])
    check_covered_alike(alike, "two", gates)
    for covered in (gates[0], gates[1]):
        drawing = Drawing("unlike", rects=[Rect("met3", *covered)])
        with pytest.raises(LayoutError, match="met3"):
            check_covered_alike(drawing, "two", gates)
    with pytest.raises(LayoutError):
        check_covered_alike(alike, "none", [])
