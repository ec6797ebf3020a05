from pathlib import Path

import pytest

from aqueduct import benches, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"


def startup_deck(kit, tree_file: str, vdd: float = 1.2) -> str:
    text = (ROOT / "benches" / "startup.sp").read_text()
    title, body = text.split("\n", 1)
    return "\n".join([title, *spice.continuous_lines(kit, "tt"), ".temp 27", f".param vdd={vdd}",
                      (CASES / tree_file).read_text(), body])


def settle(kit, tree_file: str) -> float:
    figures = spice.run(startup_deck(kit, tree_file), expect=["settle_us"])
    assert len(figures["settle_us"]) == 1
    return figures["settle_us"][0]


# outputs ramped by current sources, whose crossing of 90 % is known

@pytest.mark.parametrize("tree_file, expected_us", [
    ("late_output5.spice", 25.5),
    ("late_output1.spice", 25.5),
    ("dip.spice", 30.0),
])
def test_settle_is_the_last_output_last_rise(kit, tree_file, expected_us):
    assert settle(kit, tree_file) == pytest.approx(expected_us, abs=0.02)


@pytest.mark.parametrize("tree_file", ["never.spice", "fall.spice"])
def test_an_output_that_ends_under_the_mark_prints_the_failing_value(kit, tree_file):
    assert settle(kit, tree_file) == benches.NEVER_US
    assert benches.NEVER_US > benches.SETTLE_STOP_US


def test_settle_fails_without_the_bias_tree(kit, tmp_path):
    deck = startup_deck(kit, "never.spice").replace(".subckt bias_tree ", ".subckt other_tree ")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, workdir=tmp_path, expect=["settle_us"])


def test_bench_ramps_from_zero_to_the_operating_supply():
    text = (ROOT / "benches" / "startup.sp").read_text()
    assert "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in text
    assert " uic" in text
    slow = (ROOT / "benches" / "slowramp.sp").read_text()
    assert "Vdd vdd 0 dc {vdd} pwl(0 0 1000u {vdd})" in slow
    assert "tran 1u 1000u 0 5u uic" in slow
