import pytest

from aqueduct import netlist
from aqueduct.devices import Mosfet
from aqueduct.diffusion import END, INNER, finger_count, fingered, stacked
from aqueduct.layout import Stack


# junctions worked by hand for W 12 um: end strips 0.33 um long, inner strips 0.37 um

def test_drawing_rules_give_the_strip_lengths():
    assert (END, INNER) == (0.33, 0.37)


def test_one_finger_has_an_end_strip_on_each_side():
    junctions = fingered(12.0, 1)
    assert junctions.ad == pytest.approx(3.96)
    assert junctions.as_ == pytest.approx(3.96)
    assert junctions.pd == pytest.approx(24.66)
    assert junctions.ps == pytest.approx(24.66)


def test_two_fingers_put_the_drain_on_the_shared_strip():
    junctions = fingered(12.0, 2, drain_inner=True)
    assert junctions.ad == pytest.approx(2.22)
    assert junctions.pd == pytest.approx(12.74)
    assert junctions.as_ == pytest.approx(3.96)
    assert junctions.ps == pytest.approx(25.32)


def test_two_fingers_with_the_drain_outside_swap_the_terminals():
    inner, outer = fingered(12.0, 2, drain_inner=True), fingered(12.0, 2)
    assert (outer.ad, outer.pd, outer.as_, outer.ps) == (inner.as_, inner.ps, inner.ad, inner.pd)


def test_three_fingers_give_each_terminal_an_end_and_an_inner_strip():
    junctions = fingered(12.0, 3)
    assert junctions.ad == junctions.as_ == pytest.approx(2.8)
    assert junctions.pd == junctions.ps == pytest.approx(17.4)


def test_an_inner_drain_needs_an_even_count():
    with pytest.raises(ValueError, match="even"):
        fingered(12.0, 3, drain_inner=True)
    with pytest.raises(ValueError):
        fingered(12.0, 0)


def test_finger_count_just_past_the_widest_finger():
    assert finger_count(10.0) == 1
    assert finger_count(10.01) == 2
    assert finger_count(20.01) == 3
    assert finger_count(20.01, drain_inner=True) == 4
    assert finger_count(5.0, drain_inner=True) == 2


def test_a_stack_splits_its_shared_strip():
    lower, upper = stacked(2.0, 0.36, 0.30, 0.40)
    assert lower.as_ == pytest.approx(0.72) and lower.ps == pytest.approx(4.72)
    assert lower.ad == upper.as_ == pytest.approx(0.30)
    assert lower.pd == upper.ps == pytest.approx(2.30)
    assert upper.ad == pytest.approx(0.80) and upper.pd == pytest.approx(4.80)


def test_the_mirror_array_stack_is_the_drawn_diffusion():
    stack = Stack(1.24, 12.0, 0.35)
    lower, upper = stack.junctions()
    total = lower.as_ + lower.ad + upper.as_ + upper.ad
    assert total == pytest.approx(1.24 * (stack.height - 12.0 - 0.35))


def test_netlist_writes_the_junctions_of_the_fingering():
    device = Mosfet("m", "pfet_01v8_lvt", 12.0, 1.0, fingers=2, drain_inner=True)
    line = netlist.instance("m", device, "d", "g", "s", "b")
    assert line.endswith("w=12 l=1 ad=2.22 as=3.96 pd=12.74 ps=25.32")


def test_every_transistor_of_the_block_carries_junctions(sized_tree):
    text = netlist.bias_tree_netlist(sized_tree)
    transistors = [line for line in text.splitlines()
                   if (kind := netlist.kit_kind(line)) and "fet" in kind]
    assert transistors
    for line in transistors:
        assert all(f" {name}=" in line for name in ("ad", "as", "pd", "ps")), line


def test_wide_cascodes_on_lines_of_the_other_rail_have_their_drains_inside(sized_tree):
    core = sized_tree.core
    for device in (core.pcas, core.ncas, core.copy_cascode):
        assert device.drain_inner and device.fingers % 2 == 0, device.name
        assert device.junctions().ad < device.junctions().as_


def test_the_core_holds_the_copy_and_feeds_iref(sized_tree):
    core = netlist.bias_core(sized_tree.core)
    assert core.splitlines()[0] == ".subckt bias_core VDD VSS IREF NCAS"
    assert any(line.startswith("Xcp pcp PG VDD VDD ") for line in core.splitlines())
    assert any(line.startswith("Xcpc IREF PC pcp VDD ") for line in core.splitlines())
    tree = netlist.bias_tree(sized_tree)
    assert "Xcore VDD VSS IREF NCAS bias_core" in tree
    assert " PG " not in tree and " PC " not in tree
