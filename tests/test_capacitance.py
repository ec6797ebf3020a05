import pytest

from aqueduct import spice
from aqueduct.analysis import capacitance
from aqueduct.analysis.capacitance import CapacitanceError
from aqueduct.devices import MimCapacitor, MosCapacitor
from aqueduct.spice import SpiceError

MOS = MosCapacitor("bypass", "nfet_01v8_lvt", 10.0, 10.0)
PMOS = MosCapacitor("bypass", "pfet_01v8_lvt", 10.0, 10.0)
MIM = MimCapacitor("bypass", 10.0, 10.0)
SWEEP = (-1.8, 0.0, 0.45, 0.55, 0.8, 1.8)

# toxe and epsrox of nlowvt_model.1 in continuous/models_fet.spice, the bin
# (L 8 to 20.2 um, W 7 to 1010 um) that holds W 10 L 10
TOXE = 4.148e-9
EPS_OX = 3.9 * 8.854e-12
COX_F_PER_UM2 = EPS_OX / TOXE * 1e-12
OXIDE_F = COX_F_PER_UM2 * 10.0 * 10.0

# toxe of plowvt_model.1, the pfet_01v8_lvt bin of the same span
PMOS_TOXE = 4.23e-9
PMOS_OXIDE_F = EPS_OX / PMOS_TOXE * 1e-12 * 10.0 * 10.0
PMOS_SWEEP = (-1.8, -0.6, -0.3, 0.0, 1.8)

# sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in um from parameters_cap_*.spice
# at corner_factor 1
MIM_CARDS = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}


@pytest.fixture(scope="module")
def sweep(kit):
    return dict(zip(SWEEP, capacitance.capacitance(kit, MOS, SWEEP)))


@pytest.fixture(scope="module")
def pmos_sweep(kit):
    return dict(zip(PMOS_SWEEP, capacitance.capacitance(kit, PMOS, PMOS_SWEEP)))


# MOS capacitor against the oxide, worked by hand

def test_oxide_capacitance_by_hand():
    assert COX_F_PER_UM2 == pytest.approx(8.3246e-15, rel=1e-4)
    assert OXIDE_F == pytest.approx(832.46e-15, rel=1e-4)


def test_strong_inversion_against_the_oxide(sweep):
    # the inversion charge centroid adds about 0.3 nm of oxide (about 7 %
    # low) and dlc, dwc take 0.8 % off the area; the overlaps add
    # 2 * 2.39e-10 F/m * 10 um, 0.6 %, and nothing can exceed that
    ratio = sweep[1.8] / OXIDE_F
    assert 0.85 <= ratio <= 1.02


def test_near_threshold_reads_less_than_inversion(sweep):
    assert sweep[0.45] < 0.85 * sweep[1.8]
    assert sweep[0.0] < sweep[0.45] < sweep[0.55] < sweep[0.8] < sweep[1.8]


def test_depletion_dip_and_accumulation(sweep):
    assert sweep[0.0] < 0.5 * sweep[1.8]
    assert sweep[-1.8] > 2 * sweep[0.0]
    assert sweep[-1.8] > 0.8 * OXIDE_F


@pytest.mark.parametrize("frequency", [1e5, 1e7])
def test_reading_is_flat_in_frequency(kit, sweep, monkeypatch, frequency):
    monkeypatch.setattr(capacitance, "FREQUENCY_HZ", frequency)
    assert capacitance.capacitance(kit, MOS, [0.45]) == [pytest.approx(sweep[0.45], rel=1e-3)]


# pfet MOS capacitor, its gate against its bulk

def test_pmos_oxide_capacitance_by_hand():
    assert PMOS_OXIDE_F == pytest.approx(816.34e-15, rel=1e-4)


def test_pmos_inverts_with_its_gate_below_its_bulk(pmos_sweep):
    assert 0.85 <= pmos_sweep[-1.8] / PMOS_OXIDE_F <= 1.02
    assert pmos_sweep[1.8] > 0.8 * PMOS_OXIDE_F


def test_pmos_depletion_dip(pmos_sweep):
    # a bypassed PMOS gate line sits about one VSG under VDD, on the way down into the dip
    assert pmos_sweep[0.0] < 0.5 * pmos_sweep[-1.8]
    assert pmos_sweep[-0.3] < pmos_sweep[-0.6] < pmos_sweep[-1.8]
    assert pmos_sweep[0.0] < pmos_sweep[1.8]


def test_pmos_bench_has_drain_source_and_bulk_on_the_rail(kit):
    deck = capacitance.bench_deck(kit, PMOS, [-0.6])
    assert "xcap 0 line 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=10" in deck.splitlines()


# MIM against its card, worked by hand

@pytest.mark.parametrize("res", ["nom", "high", "low"])
def test_mim_against_the_card(kit, res):
    area_f, grow_um = MIM_CARDS[res]
    expected = area_f * (10.0 + grow_um) ** 2
    measured = capacitance.capacitance(kit, MIM, [0.3, 1.2], res=res)
    assert measured == [pytest.approx(expected, rel=0.02)] * 2


def test_mim_density_at_nominal(kit):
    # 2e-15 * 10.15**2 / 100 = 2.06045e-15 F/um2
    assert capacitance.density(kit, MIM, 0.5) == pytest.approx(2.06045e-15, rel=0.02)


# output that can't be read

LOG = "capacitance0 = 8.2e-13\nloss0 = 1.0e-05\n"


def test_missing_figure_fails():
    figures = spice.parse_figures(LOG)
    with pytest.raises(SpiceError, match="point 1"):
        capacitance.read_capacitance(figures, 2)
    with pytest.raises(SpiceError, match="point 0"):
        capacitance.read_capacitance(spice.parse_figures("loss0 = 1.0e-05\n"), 1)


def test_garbled_figure_fails():
    for text in ("capacitance0 = 8.2e-13F\n", "capacitance0 = nan\n", "capacitance0 =\n"):
        with pytest.raises(SpiceError, match="does not parse"):
            capacitance.read_capacitance(spice.parse_figures(LOG + text), 1)


def test_zero_or_lossy_reading_fails():
    with pytest.raises(SpiceError, match="reads 0.0 F"):
        capacitance.read_capacitance(spice.parse_figures("capacitance0 = 0\nloss0 = 0\n"), 1)
    with pytest.raises(SpiceError, match="loss"):
        capacitance.read_capacitance(spice.parse_figures("capacitance0 = 8.2e-13\nloss0 = 0.5\n"), 1)


def test_garbled_run_fails(kit, monkeypatch, tmp_path):
    deck = capacitance.bench_deck(kit, MIM, [0.5])
    garbled = deck.replace("print capacitance0 loss0", 'echo "capacitance0 = 206fF"\nprint loss0')
    assert garbled != deck
    monkeypatch.setattr(capacitance, "bench_deck", lambda *args: garbled)
    with pytest.raises(SpiceError, match="does not parse"):
        capacitance.capacitance(kit, MIM, [0.5], workdir=tmp_path)


def test_run_without_figure_fails(kit, monkeypatch, tmp_path):
    deck = capacitance.bench_deck(kit, MIM, [0.5])
    monkeypatch.setattr(capacitance, "bench_deck", lambda *args: deck.replace("print capacitance0 loss0", ""))
    with pytest.raises(SpiceError, match="capacitance0"):
        capacitance.capacitance(kit, MIM, [0.5], workdir=tmp_path)


# requests the bench refuses

def test_unknown_section_fails(kit):
    with pytest.raises(SpiceError, match="nokit"):
        capacitance.capacitance(kit, MOS, [0.5], process="nokit")


def test_unknown_capacitor_kind_and_empty_sweep_fail(kit):
    with pytest.raises(CapacitanceError):
        capacitance.bench_deck(kit, MosCapacitor("bypass", "res_generic_nd", 10.0, 10.0), [0.5])
    with pytest.raises(CapacitanceError):
        capacitance.bench_deck(kit, MOS, [])
