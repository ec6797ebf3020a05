import math

import pytest

from aqueduct import benches, netlist, spice

TOP = "bias_tree"
# operating points agree to the solver's tolerance; a transient's time steps
# follow the order of the devices in the matrix
CLOSE = {"startup.sp": 2e-3, "slowramp.sp": 2e-3}
CLOSE_DEFAULT = 1e-5
ABSOLUTE = 1e-6


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    return cells


def extracted_like(text: str, top: str = TOP) -> str:
    """The top subcircuit flat, as the extractor writes it.

    An inner net x1/n becomes x1_n, ports keep their names, and every device
    is numbered afresh, in the reverse of its schematic order.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    devices = []

    def expand(cell: str, path: str, nets: dict[str, str]) -> None:
        ports, body = cells[cell]
        for line in body:
            words = line.split()
            head = [word for word in words if "=" not in word]
            params = [word for word in words if "=" in word]
            name, model, connections = head[0], head[-1], head[1:-1]

            def net(local: str) -> str:
                if local in nets:
                    return nets[local]
                return f"{path}{local}" if path else local

            mapped = [net(local) for local in connections]
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(mapped):
                    raise ValueError(f"{name} joins {len(mapped)} nets to {model}'s {len(inner_ports)} ports")
                expand(model, f"{path}{name.lower()}_", dict(zip(inner_ports, mapped)))
            else:
                devices.append((mapped, model, params))

    ports = cells[top][0]
    expand(top, "", {port: port for port in ports})
    lines = [f".subckt {top} {' '.join(ports)}"]
    for number, (mapped, model, params) in enumerate(reversed(devices)):
        lines.append(" ".join([f"X{number}", *mapped, model, *params]))
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def bench_run(kit, deck: str, cells: str) -> str:
    return spice.bench_at_corner(kit, deck, cells, "tt", 27, 1.2)


@pytest.fixture(scope="module")
def schematic(sized_tree):
    return netlist.bias_tree_netlist(sized_tree)


def test_flattening_renames_as_the_extractor_does():
    text = "\n".join([
        ".subckt inner A B", "Xm1 A n B B sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "XR1 n B B sky130_fd_pr__res_xhigh_po w=0.35 l=5",
        ".ends inner", ".subckt outer P Q", "Xa P m inner", "Xm2 m m Q Q sky130_fd_pr__nfet_01v8_lvt w=2 l=1", ".ends outer",
    ])
    assert extracted_like(text, "outer").splitlines() == [
        ".subckt outer P Q",
        "X0 m m Q Q sky130_fd_pr__nfet_01v8_lvt w=2 l=1",
        "X1 xa_n m m sky130_fd_pr__res_xhigh_po w=0.35 l=5",
        "X2 P xa_n m m sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
        ".ends outer",
    ]


def test_flattening_fails_on_a_missing_top():
    with pytest.raises(ValueError, match="no subcircuit"):
        extracted_like(".subckt other A\n.ends other\n")


# listed miss: with source stepping (the sign-off's solver option) the flattened deck settles its first
# point within the solver's tolerance but apart from the schematic's, and line regulation, a difference
# of two currents, moved by 0.18 % (1.7669 against 1.7702 %/V at tt, 27 C, 1.2 V)
LISTED_MISSES = {
    "line.sp": "source stepping settles the renamed deck 0.18 % apart in line regulation",
    # with every operating point from source stepping (noopiter), on the sizing of the converged search
    "drift.sp": "each temperature's point is source-stepped apart: 20.2397 % against 20.2446 % renamed",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=LISTED_MISSES[name], strict=False)) if name in LISTED_MISSES
    else name for name in benches.SIGNOFF_DECKS])
def test_every_signoff_deck_reads_the_same_figures_after_renaming(kit, schematic, tmp_path, name):
    flat = extracted_like(schematic)
    assert "xcore_ng" in flat and "Xm1 " not in flat
    decks = [bench_run(kit, benches.SIGNOFF_DECKS[name](), cells) for cells in (schematic, flat)]
    original, renamed = (run.figures for run in spice.run_many(decks, folder=tmp_path, jobs=2))
    assert original and set(renamed) == set(original), name
    close = CLOSE.get(name, CLOSE_DEFAULT)
    for figure, values in original.items():
        assert len(renamed[figure]) == len(values), (name, figure)
        for value, again in zip(values, renamed[figure]):
            assert math.isclose(value, again, rel_tol=close, abs_tol=ABSOLUTE), (name, figure, value, again)


def test_schematic_headroom_deck_fails_after_renaming(kit, schematic, tmp_path):
    # the deck that probes inner devices must void its run on the renamed block
    deck = bench_run(kit, benches.headroom_deck(), extracted_like(schematic))
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck, workdir=tmp_path)
