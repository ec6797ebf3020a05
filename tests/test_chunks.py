import numpy as np
import pytest

from aqueduct import spice
from aqueduct.analysis import montecarlo as mc
from aqueduct.analysis.bench_circuits import mirror_circuit
from aqueduct.analysis.breakdown import run_breakdown


# seeds and chunk sizes

def test_chunk_seeds_differ_and_repeat():
    seeds = [mc.chunk_seed(7, index) for index in range(10)]
    assert len(set(seeds)) == 10
    assert seeds == [mc.chunk_seed(7, index) for index in range(10)]
    assert mc.chunk_seed(7, 0) != mc.chunk_seed(8, 0)


@pytest.mark.parametrize("seed, index", [(-1, 0), (mc.SEED_LIMIT, 0), (0, -1), (0, mc.CHUNK_LIMIT)])
def test_chunk_seed_just_outside_fails(seed, index):
    with pytest.raises(mc.MonteCarloError):
        mc.chunk_seed(seed, index)


def test_chunk_seed_on_the_edges():
    assert mc.chunk_seed(mc.SEED_LIMIT - 1, mc.CHUNK_LIMIT - 1) < 2 ** 31


@pytest.mark.parametrize("samples, chunk, sizes", [(40, 20, [20, 20]), (41, 20, [20, 20, 1]), (5, 20, [5]), (3, 1, [1, 1, 1])])
def test_chunk_sizes(samples, chunk, sizes):
    assert mc.chunk_sizes(samples, chunk) == sizes


@pytest.mark.parametrize("samples, chunk", [(0, 20), (10, 0)])
def test_chunk_sizes_refuse_no_run(samples, chunk):
    with pytest.raises(mc.MonteCarloError):
        mc.chunk_sizes(samples, chunk)


# draws of the kit under tt_mm

@pytest.fixture(scope="module")
def mirror(kit, tmp_path_factory):
    circuit = mirror_circuit(5.0, 1.0)
    return circuit, run_breakdown(kit, circuit, folder=tmp_path_factory.mktemp("nominal"), jobs=2)


def test_one_chunk_repeats_and_two_share_no_draw(kit, mirror, tmp_path):
    circuit, nominal = mirror
    first = mc.run_monte_carlo(kit, circuit, samples=10, seed=3, temp=27.0, folder=tmp_path / "a", jobs=2, chunk=5,
                               nominal=nominal)
    again = mc.run_monte_carlo(kit, circuit, samples=5, seed=3, temp=27.0, folder=tmp_path / "b", jobs=1, chunk=5,
                               nominal=nominal)
    assert np.array_equal(first.draws[:5], again.draws)
    assert np.array_equal(first.currents[:5], again.currents)
    chunk_zero, chunk_one = set(first.draws[:5].ravel()), set(first.draws[5:].ravel())
    assert len(chunk_zero) == 10 and len(chunk_one) == 10
    assert not chunk_zero & chunk_one


def test_draws_read_back_as_pelgrom_spread(kit, mirror, tmp_path):
    circuit, nominal = mirror
    result = mc.run_monte_carlo(kit, circuit, samples=40, seed=5, temp=27.0, folder=tmp_path, jobs=2, chunk=20,
                                nominal=nominal)
    sigma = kit.pelgrom_sigma_v("nfet_01v8_lvt", 5.0, 1.0)
    # 80 draws know their sigma to about 8 %, so 25 % is three of those
    assert np.std(result.draws, ddof=1) == pytest.approx(sigma, rel=0.25)


def test_temperature_of_the_nominal_must_match(kit, mirror, tmp_path):
    circuit, nominal = mirror
    with pytest.raises(mc.MonteCarloError, match="27 C"):
        mc.run_monte_carlo(kit, circuit, samples=2, seed=1, temp=85.0, folder=tmp_path, chunk=2, nominal=nominal)


def test_a_failing_chunk_fails_the_run(kit, tmp_path):
    good = mirror_circuit(5.0, 1.0)
    calls = []

    def copy(tag):
        # the third chunk's first copy is outside every model bin
        calls.append(tag)
        lines = good.copy(tag)
        if len(calls) == 5:
            lines.append(f"X{tag}bad {tag}in {tag}in 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=25")
        return lines

    circuit = type(good)(good.name, good.cells, good.shared, copy, good.outputs, good.probe)
    with pytest.raises(spice.SpiceError, match="run002"):
        mc.run_monte_carlo(kit, circuit, samples=6, seed=1, temp=27.0, folder=tmp_path, jobs=2, chunk=2)


# false operating points

def test_implausible_edges():
    from aqueduct.analysis.breakdown import PLAUSIBLE_V, implausible

    low, high = PLAUSIBLE_V
    assert implausible({"a": low, "b": high, "c": 0.6}) == []
    assert [text.split()[0] for text in implausible({"a": low - 1e-6, "b": high + 1e-6, "c": 0.6})] == ["a", "b"]
    assert implausible({"b1x": 1.312e4})


def test_node_sets_follow_each_copy(mirror, kit):
    circuit, nominal = mirror
    chunk = mc.chunk_deck(kit, circuit, copies=2, seed=1, temp=27.0, guide=nominal)
    gate = nominal.operating["nets"]["in"]
    assert f".nodeset v(c1_in)={gate:.6g}" in chunk.deck.splitlines()
    assert not any("v(0)" in line for line in chunk.deck.splitlines())


def test_node_sets_keep_the_draws(kit, mirror, tmp_path):
    circuit, nominal = mirror
    plain = mc.chunk_deck(kit, circuit, copies=4, seed=9, temp=27.0)
    guided = mc.chunk_deck(kit, circuit, copies=4, seed=9, temp=27.0, guide=nominal)
    runs = spice.run_many([plain.deck, guided.deck], folder=tmp_path, jobs=2, raw=True,
                          raw_expect_each=[plain.expected, guided.expected])
    first, second = (mc.read_chunk(run.raw, circuit, item, nominal) for run, item in zip(runs, (plain, guided)))
    assert np.array_equal(first[1], second[1])
    # both settle within the simulator's own tolerance of the same point
    assert first[0] == pytest.approx(second[0], rel=1e-4)
