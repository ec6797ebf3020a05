import numpy as np
import pytest

from aqueduct import spice

DEVICE = "nfet_01v8_lvt"
MODEL = "sky130_fd_pr__" + DEVICE
W, L = 5.0, 1.0
SAMPLES = 200
SEED = 1


def mc_deck(kit, *, seed: int, copies: int, parallel: bool) -> tuple[str, list[str]]:
    # ngspice 45 ignores rndseed from .spiceinit for the kit's agauss draws,
    # which are made while the netlist is read, so the seed goes in as an option
    lines = [
        "* nfet_01v8_lvt mismatch against Pelgrom",
        spice.library_line(kit, "tt_mm"),
        ".temp 27",
        f".option seed={seed}",
    ]
    names = []
    for copy in range(copies):
        lines.append(f"is{copy} 0 gs{copy} 1u")
        lines.append(f"xs{copy} gs{copy} gs{copy} 0 0 {MODEL} w={W:g} l={L:g}")
        names.append(f"single_{copy}")
        if parallel:
            lines.append(f"iq{copy} 0 gq{copy} 4u")
            for unit in range(4):
                lines.append(f"xq{copy}u{unit} gq{copy} gq{copy} 0 0 {MODEL} w={W:g} l={L:g}")
            names.append(f"quad_{copy}")
    lines += [".control", "op"]
    for copy in range(copies):
        lines.append(f"let single_{copy} = v(gs{copy})")
        if parallel:
            lines.append(f"let quad_{copy} = v(gq{copy})")
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines), names


def draws(figures: dict, prefix: str, copies: int) -> np.ndarray:
    values = []
    for copy in range(copies):
        printed = figures[f"{prefix}_{copy}"]
        assert len(printed) == 1
        values.append(printed[0])
    return np.array(values)


@pytest.fixture(scope="module")
def samples(kit):
    deck, names = mc_deck(kit, seed=SEED, copies=SAMPLES, parallel=True)
    figures = spice.run(deck, expect=names)
    return draws(figures, "single", SAMPLES), draws(figures, "quad", SAMPLES)


def test_seed_fixes_draws(kit):
    copies = 12
    runs = []
    for seed in (SEED, SEED, SEED + 1):
        deck, names = mc_deck(kit, seed=seed, copies=copies, parallel=False)
        runs.append(draws(spice.run(deck, expect=names), "single", copies))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert len(set(runs[0])) == copies


def test_draws_distinct(samples):
    single, quad = samples
    assert len(set(single)) == SAMPLES
    assert len(set(quad)) == SAMPLES


def test_single_instance_sigma(kit, samples):
    single, _ = samples
    pelgrom = kit.pelgrom_sigma_v(DEVICE, W, L)
    assert pelgrom == pytest.approx(2.44e-3, rel=0.01)
    # a 200-sample sigma has a relative standard error of 1/sqrt(2 * 199),
    # about 5 %, so the 15 % band is three standard errors wide
    assert np.std(single, ddof=1) == pytest.approx(pelgrom, rel=0.15)


def test_four_instances_halve_sigma(samples):
    single, quad = samples
    # one draw per instance; an m=4 device would keep single-unit sigma
    ratio = np.std(quad, ddof=1) / np.std(single, ddof=1)
    assert 0.40 <= ratio <= 0.60
