from dataclasses import replace
from pathlib import Path

from ..benches import OUTPUTS, tree_instance
from ..blocks import BiasTree
from ..netlist import bias_tree_netlist
from .circuit import Circuit, CircuitError, read_extracted

NOMINAL_VDD = 1.2
MIRROR_LOAD_V = 0.6


def tree_circuit(tree: BiasTree, vdd: float = NOMINAL_VDD) -> Circuit:
    """The block with its pfet loads, as the dc bench holds it."""
    return Circuit(
        name="bias_tree",
        cells=bias_tree_netlist(tree),
        shared=(f"Vdd vdd 0 {vdd:g}",),
        copy=lambda tag: tree_instance(tag, "vdd"),
        outputs=tuple(f"out{k}" for k in range(1, OUTPUTS + 1)),
        probe=lambda tag, output: f"v{tag}m{output[3:]}",
    )


def extracted_circuit(circuit: Circuit, path: Path, fixed_widths: tuple[float, ...]) -> Circuit:
    """The same bench with the extracted subcircuit of the block in place of the schematic's cells."""
    heads = [line.split() for line in circuit.cells.splitlines()]
    ports = [words[2:] for words in heads if words[:2] == [".subckt", circuit.name]]
    if len(ports) != 1:
        raise CircuitError(f"the schematic holds {len(ports)} subcircuits {circuit.name}, not one")
    return replace(circuit, cells=read_extracted(path, circuit.name, ports[0], fixed_widths))


def mirror_circuit(w: float, l: float, current_a: float = 1e-6, kind: str = "nfet_01v8_lvt") -> Circuit:
    """Two transistors: a diode fed by an ideal current and its copy into a fixed drain voltage."""
    model = f"sky130_fd_pr__{kind}"
    cells = "\n".join([
        ".subckt mirror VDD IN OUT VSS",
        f"Xm1 IN IN VSS VSS {model} w={w:g} l={l:g}",
        f"Xm2 OUT IN VSS VSS {model} w={w:g} l={l:g}",
        ".ends mirror",
    ]) + "\n"

    def copy(tag: str) -> list[str]:
        return [
            f"I{tag}in vdd {tag}in {current_a:g}",
            f"X{tag}dut vdd {tag}in {tag}out 0 mirror",
            f"V{tag}out {tag}drain {tag}out 0",
            f"V{tag}drain {tag}drain 0 {MIRROR_LOAD_V:g}",
        ]

    return Circuit(
        name="mirror",
        cells=cells,
        shared=(f"Vdd vdd 0 {NOMINAL_VDD:g}",),
        copy=copy,
        outputs=("out",),
        probe=lambda tag, output: f"v{tag}out",
    )
