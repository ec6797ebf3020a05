import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aqueduct import netlist, spice
from aqueduct.blocks import BiasTree

ROOT = Path(__file__).resolve().parents[1]

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
COPIES = 25
SEED = 7


def mirror_deck(kit, block, *, section: str, temp: float, copies: int, drain_v: float, outputs: list[float],
                seed: int | None = None, subcircuit: str | None = None) -> tuple[str, list[str]]:
    """Copies of the drawn mirror array, each with its own reference and cascode bias.

    The cascode bias comes from a diode-connected replica of the cascode
    standing on a source at `drain_v`, which puts the unit drains there.
    """
    lines = [f"* mirror array at {section} {temp:g} C", spice.library_line(kit, section), f".temp {temp:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(subcircuit or netlist.mirror_array(block))
    names = []
    for copy in range(copies):
        lines.append(f"ir{copy} 0 ref{copy} {block.iref_ua:g}u")
        lines.append(f"ic{copy} 0 nc{copy} {block.iref_ua:g}u")
        for segment in range(block.segments):
            lines.append(f"xr{copy}s{segment} nc{copy} nc{copy} rs{copy} 0 {MODEL} w={block.cascode.w:g} l={block.cascode.l:g}")
        lines.append(f"vrs{copy} rs{copy} 0 {drain_v:g}")
        pins = " ".join(f"o{copy}_{k}" for k in range(1, block.outputs + 1))
        # the shield tracks between the outputs have no device, so their VDD port is grounded here
        lines.append(f"xa{copy} ref{copy} nc{copy} {pins} 0 0 mirror_array")
        for k in range(1, block.outputs + 1):
            lines.append(f"vo{copy}_{k} o{copy}_{k} 0 {outputs[k - 1]:g}")
            names.append(f"i{copy}_{k}")
    lines += [".control", "op"]
    lines += [f"let {name} = i(v{name.replace('i', 'o', 1)})" for name in names]
    lines += ["print " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16)]
    lines += [".endc", ".end"]
    return "\n".join(lines), names


def currents(figures: dict, copies: int, outputs: int) -> np.ndarray:
    return np.abs(np.array([[figures[f"i{c}_{k}"][0] for k in range(1, outputs + 1)] for c in range(copies)]))


def pair_sigma_pct(table: np.ndarray) -> float:
    """sigma of 100 (I_a - I_b) / mean between two outputs, pooled over every output of every copy."""
    copies, outputs = table.shape
    mean = table.mean(axis=1, keepdims=True)
    single = np.sqrt((((table - mean) / mean) ** 2).sum() / (copies * (outputs - 1)))
    return float(np.sqrt(2) * single * 100)


def test_pooled_pair_sigma_by_hand():
    table = np.array([[1.0, 1.02, 0.98, 1.0], [1.01, 0.99, 1.0, 1.0]])
    deviations = [0.0, 0.02, -0.02, 0.0, 0.01, -0.01, 0.0, 0.0]
    by_hand = np.sqrt(2) * np.sqrt(sum(d * d for d in deviations) / (2 * 3)) * 100
    assert pair_sigma_pct(table) == pytest.approx(by_hand, rel=1e-12)


def test_predicted_sigma_against_monte_carlo(kit, sized_array):
    # 25 copies give 175 degrees of freedom, so the sigma is known to about 5 %;
    # the band still catches a prediction off by a factor of 2
    deck, names = mirror_deck(kit, sized_array, section="tt_mm", temp=27, copies=COPIES, drain_v=0.3,
                              outputs=[0.7] * sized_array.outputs, seed=SEED)
    table = currents(spice.run(deck, expect=names), COPIES, sized_array.outputs)
    assert table.mean() == pytest.approx(sized_array.iref_ua * 1e-6, rel=0.03)
    ratio = pair_sigma_pct(table) / sized_array.predicted["sigma_pct"]
    assert 0.8 <= ratio <= 1.25


def test_load_node_is_inside_compliance(kit, sized_array):
    # sf, -40 C, 1.08 V with the unit drains held at 0.2 V: the output at the
    # 0.32 V load node carries its saturated current within 1 %, and a load
    # node 0.3 V lower shows that the bench can fail
    outputs = [1.08, 0.32, 0.02] + [1.08] * (sized_array.outputs - 3)
    deck, names = mirror_deck(kit, sized_array, section="sf", temp=-40, copies=1, drain_v=0.2, outputs=outputs)
    table = currents(spice.run(deck, expect=names), 1, sized_array.outputs)[0]
    assert sized_array.predicted["compliance_margin_v"] > 0
    assert table[1] / table[0] >= 0.99
    assert table[2] / table[0] < 0.5


@pytest.mark.xdist_group("signoff_extract")
def test_extracted_array_carries_the_schematic_currents(kit):
    # the drawn array from `make views`, extracted by the sign-off command's
    # Magic run, at the compliance corner with every output at another voltage
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    block = BiasTree.load(ROOT / "build" / "bias_tree.json").array
    result = subprocess.run(["signoff", "extract", "signoff/bias_tree.toml", "mirror_array"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = (ROOT / "build" / "extracted" / "mirror_array.spice").read_text()
    outputs = [0.32, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.08]
    tables = []
    for subcircuit in (None, extracted):
        deck, names = mirror_deck(kit, block, section="sf", temp=-40, copies=1, drain_v=0.2, outputs=outputs,
                                  subcircuit=subcircuit)
        tables.append(currents(spice.run(deck, expect=names), 1, block.outputs)[0])
    schematic, drawn = tables
    assert schematic.min() > 0.98e-6 * block.iref_ua
    assert np.abs(drawn / schematic - 1).max() < 0.002
