from dataclasses import replace

import pytest

from aqueduct import spice
from aqueduct.sizing import runner as runner_module
from aqueduct.sizing.common import SizingError
from aqueduct.sizing.cost import Ledger
from aqueduct.sizing.runner import Case, Corner, TreeRunner, implausible, node_range


class Wave:
    def __init__(self, value):
        self.value = value

    def get_wave(self, step=0):
        return [self.value]


class Raw:
    """An operating point's raw file as spicelib reads it: node voltages and branch currents."""

    def __init__(self, volts):
        self.volts = volts

    def get_trace_names(self):
        return list(self.volts)

    def get_trace(self, name):
        return Wave(self.volts[name])


def figures(tag, margin=0.08):
    found = {f"{name}_{tag}": [margin] for name in runner_module.benches.MARGINS}
    found.update({f"i{k}_{tag}": [0.98e-6] for k in range(1, 9)})
    found.update({f"idd_{tag}": [8.0e-6], f"vsn_{tag}": [0.02]})
    return found


def running_nodes(**changes):
    volts = {"v(s1)": 1.08, "v(x1dut.xcore.ng)": 0.52, "v(x1dut.xcore.r_1.body)": 0.01, "i(vs1)": -8e-6}
    volts.update(changes)
    return Raw(volts)


# extreme nodes

@pytest.mark.parametrize("reverse", [False, True])
def test_node_range_in_both_orders(reverse):
    volts = {"v(a)": -0.02, "v(b)": 1.1, "v(c)": 0.5, "i(vs)": 5.0}
    if reverse:
        volts = dict(reversed(list(volts.items())))
    assert node_range(Raw(volts)) == {"low": ("a", -0.02), "high": ("b", 1.1)}


def test_node_range_of_a_raw_without_nodes_fails():
    with pytest.raises(SizingError, match="no node voltages"):
        node_range(Raw({"i(vs)": 1e-6}))


def result_with(low, high):
    return {"iout_ua": [0.98] * 8, "vsn_v": 0.02, "margins": {"margin_m1_v": 0.08},
            "nodes": {"low": ("a", low), "high": ("b", high)}}


@pytest.mark.parametrize("low, high, flagged", [
    (-0.099, 1.179, False),
    (-0.101, 1.0, True),
    (0.0, 1.181, True),
    (0.0, 3000.0, True),
    (float("nan"), 1.0, True),
])
def test_nodes_just_inside_and_outside_the_rails(low, high, flagged):
    assert bool(implausible(result_with(low, high), vdd=1.08)) is flagged


# a false operating point is rerun from a guided start and never taken

def test_kilovolt_node_is_rerun_and_not_taken(kit, monkeypatch, sized_tree):
    calls = []

    def fake_run_many(decks, *, folder, jobs, expect_each=None, raw=False, **_):
        assert raw, "the tree runner must read every node"
        start = "hinted" if ".nodeset" in decks[0] else "stepped" if "noopiter" in decks[0] else "direct"
        calls.append(start)
        if start == "hinted":
            assert "noopiter" not in decks[0]
            return [spice.Run(folder, figures("c1s", margin=0.061), running_nodes())]
        return [spice.Run(folder, figures("c1s", margin=0.09), running_nodes(**{"v(x1dut.xcore.r_1.body)": 3000.0}))]

    monkeypatch.setattr(runner_module.spice, "run_many", fake_run_many)
    runner = TreeRunner(kit, jobs=1)
    corner = Corner("sf", -40.0)
    found = runner.run([(corner, [Case("c1s", sized_tree, 1.08)])])
    # a deck with node sets starts Newton from them, so it must not skip that solve
    assert calls == ["stepped", "direct", "hinted"]
    assert found[corner]["c1s"]["margins"]["margin_m1_v"] == 0.061
    assert runner.reruns == 2


def test_false_point_that_stays_false_fails(kit, monkeypatch, sized_tree):
    def fake_run_many(decks, *, folder, jobs, expect_each=None, raw=False, **_):
        return [spice.Run(folder, figures("c1s"), running_nodes(**{"v(x1dut.xcore.r_1.body)": 3000.0}))]

    monkeypatch.setattr(runner_module.spice, "run_many", fake_run_many)
    with pytest.raises(SizingError, match=r"node x1dut.xcore.r_1.body at 3000 V .*from every start"):
        TreeRunner(kit, jobs=1).run([(Corner("sf", -40.0), [Case("c1s", sized_tree, 1.08)])])


# a deck that exits with an error fails the stage and names its log

def test_failing_deck_fails_the_stage_naming_its_log(kit, sized_tree):
    # an M1 longer than every model bin stops ngspice with exit code 1
    core = replace(sized_tree.core, nmos=replace(sized_tree.core.nmos, l=30.0))
    broken = replace(sized_tree, core=core)
    ledger = Ledger()
    with pytest.raises(spice.SpiceError) as caught:
        with ledger.stage("headroom"):
            TreeRunner(kit, jobs=1).run([(Corner("tt", 27.0), [Case("c1s", broken, 1.08)])])
    error = caught.value
    assert error.log_file is not None and error.log_file.is_file()
    assert str(error.log_file) in str(error)
    assert any("headroom stage" in note for note in error.__notes__)
    assert ledger.stages["headroom"]["decks"] == 1
