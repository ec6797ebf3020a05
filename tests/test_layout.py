import hashlib
import json
from pathlib import Path

import pytest

from aqueduct import layout, lef, netlist
from aqueduct.blocks import MirrorArray
from aqueduct.devices import Mosfet

ROOT = Path(__file__).resolve().parents[1]
CELLS = layout.DEVICE_CELLS | {
    "nfet_wrong_width": lambda: layout.nfet_cell(layout.Nfet(w=2.0, l=0.5, fingers=2), "nfet_wrong_width"),
}
# the mirror array of block() as drawn with a VDD track on both sides of every output in its channel
MIRROR_DIGEST = "a6f582873bec3dae463dd9b2857e378bb4866336df802f1e7e0da888dc59def5"


def block() -> MirrorArray:
    return MirrorArray(
        segment=Mosfet("unit", "nfet_01v8_lvt", 1.17, 12.4),
        segments=2,
        cascode=Mosfet("cascode", "nfet_01v8_lvt", 1.17, 0.5),
    )


@pytest.mark.xdist_group("signoff_extract")
@pytest.mark.parametrize("cell", sorted(layout.DEVICE_CELLS))
def test_generator_matches_its_netlist(cell, extract_cell):
    result = extract_cell(cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"wrote build/extracted/{cell}.spice" in result.stdout


@pytest.mark.xdist_group("signoff_extract")
def test_wrong_width_does_not_match(extract_cell):
    result = extract_cell("nfet_wrong_width", CELLS["nfet_wrong_width"])
    assert result.returncode != 0
    assert "FAIL" in result.stdout


def test_every_unit_is_centred():
    top, bottom = layout.mirror_pattern(8)
    centre = (len(top) - 1) / 2
    for label in top:
        columns = [top.index(label), bottom.index(label)]
        assert sum(columns) / 2 == centre
    assert sorted(top) == sorted(bottom)


def test_netlist_repeats_instances():
    text = netlist.mirror_array(block())
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 9 * 2 * 2
    assert all(" m=" not in line for line in devices)
    assert text.splitlines()[0] == ".subckt mirror_array IREF NCAS " + " ".join(f"OUT{k}" for k in range(1, 9)) + " VSS VDD"


def test_a_unit_with_one_segment_is_written_once_and_drawn_beside_a_dummy():
    from dataclasses import replace

    whole, half = block(), replace(block(), unit_segments={"1": 1})
    devices = [line for line in netlist.mirror_array(half).splitlines() if line.startswith("X")]
    assert len(devices) == 9 * 2 * 2 - 2
    assert not any(line.startswith(("Xu1_2 ", "Xc1_2 ")) for line in devices)
    assert len([r for r in layout.draw_mirror_array(half).rects if r.net == "OUT1" and r.layer == "via"]) < \
        len([r for r in layout.draw_mirror_array(whole).rects if r.net == "OUT1" and r.layer == "via"])
    for count in (0, 3):
        with pytest.raises(ValueError, match="segments"):
            netlist.mirror_array(replace(block(), unit_segments={"1": count}))


def test_lef_has_every_port():
    drawing = layout.draw_mirror_array(block())
    text = lef.write(drawing)
    for port in block().ports:
        assert f"PIN {port}\n" in text
    assert f"SIZE {drawing.width:.3f} BY {drawing.height:.3f} ;" in text
    assert "USE GROUND" in text


def digest(drawing) -> str:
    """A hash of every polygon and label of a drawing, independent of the GDS file's time stamp."""
    cell = drawing.cell()
    items = [("P", p.layer, p.datatype, sorted((round(x, 4), round(y, 4)) for x, y in p.points)) for p in cell.polygons]
    items += [("L", label.layer, label.texttype, label.text, round(label.origin[0], 4), round(label.origin[1], 4))
              for label in cell.labels]
    return hashlib.sha256(json.dumps(sorted(items)).encode()).hexdigest()


def test_mirror_array_is_drawn_as_recorded():
    assert digest(layout.draw_mirror_array(block())) == MIRROR_DIGEST


def test_digest_sees_a_moved_shape():
    drawing = layout.draw_mirror_array(block())
    drawing.rects[0] = drawing.rects[0].moved(0.005, 0.0)
    assert digest(drawing) != MIRROR_DIGEST
