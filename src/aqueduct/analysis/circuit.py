import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from ..netlist import GATE_SOURCE, SEGMENT_SOURCE, KIT_PREFIX, is_capacitor, kit_kind

RESISTOR_TERMINALS = 3
MOSFET_TERMINALS = 4


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Circuit:
    """A bench for the breakdown and the Monte Carlo.

    `cells` holds the block's own subcircuits. `copy(tag)` gives one copy's
    top-level lines, every net and instance name carrying the tag, and
    `probe(tag, output)` the zero-volt source whose current is that output.
    `shared` lines (the supply) serve every copy.
    """

    name: str
    cells: str
    shared: tuple[str, ...]
    copy: Callable[[str], list[str]]
    outputs: tuple[str, ...]
    probe: Callable[[str, str], str]


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    w: float
    l: float
    nets: tuple[str, ...]
    source: str

    @property
    def is_resistor(self) -> bool:
        return self.kind.startswith("res_")

    @property
    def instance(self) -> str:
        """The kit subcircuit's inner device, as @m reads it."""
        return f"@m.{self.path}.m{KIT_PREFIX}{self.kind}"

    def parameter(self, name: str) -> str:
        return f"{self.instance}[{name}]"

    def inner_net(self, name: str) -> str:
        return f"{self.path}.{name}"


def _subcircuits(text: str, strays: list[str] | None = None) -> dict[str, tuple[list[str], list[str]]]:
    """Each subcircuit's ports and body; lines outside every subcircuit go to `strays` when given."""
    cells: dict[str, tuple[list[str], list[str]]] = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CircuitError(f"subcircuit {current} is not closed")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:]], [])
        elif head == ".ends":
            if current is None:
                raise CircuitError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
        elif strays is not None and head != ".end":
            strays.append(line)
    if current is not None:
        raise CircuitError(f"subcircuit {current} is not closed")
    return cells


def _number(text: str, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise CircuitError(f"size {text!r} does not parse in: {line}") from None


def _global(net: str, scope: str, ports: dict[str, str]) -> str:
    net = net.lower()
    if net in ports:
        return ports[net]
    if net in ("0", "gnd"):
        return "0"
    return f"{scope}.{net}" if scope else net


def inventory(cells: str, top: list[str]) -> list[Device]:
    """Every kit device under the top-level lines but the capacitors, with its path and nets as ngspice names them."""
    subcircuits = _subcircuits(cells)
    devices: list[Device] = []

    def walk(lines: list[str], scope: str, ports: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise CircuitError("subcircuits nest too deep")
        for line in lines:
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            name = words[0].lower()
            path = f"{scope}.{name}" if scope else name
            positional = [word for word in words[1:] if "=" not in word]
            kind = kit_kind(line)
            if kind is not None and is_capacitor(line):
                continue
            if kind is not None:
                count = RESISTOR_TERMINALS if kind.startswith("res_") else MOSFET_TERMINALS
                if len(positional) != count + 1:
                    raise CircuitError(f"{count} terminals expected in: {line}")
                sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
                if "w" not in sizes or "l" not in sizes:
                    raise CircuitError(f"no W or L in: {line}")
                nets = tuple(_global(net, scope, ports) for net in positional[:-1])
                prefix = SEGMENT_SOURCE if kind.startswith("res_") else GATE_SOURCE
                source = f"{prefix}{name[1:]}".lower()
                source = f"v.{scope}.{source}" if scope else source
                devices.append(Device(path, kind, _number(sizes["w"], line), _number(sizes["l"], line), nets, source))
                continue
            cell = positional[-1].lower()
            if cell not in subcircuits:
                raise CircuitError(f"no subcircuit {cell} for: {line}")
            formal, body = subcircuits[cell]
            actual = positional[:-1]
            if len(formal) != len(actual):
                raise CircuitError(f"{cell} takes {len(formal)} nets in: {line}")
            inner = {port: _global(net, scope, ports) for port, net in zip(formal, actual)}
            walk(body, path, inner, depth + 1)

    walk(top, "", {}, 0)
    if not devices:
        raise CircuitError("the circuit holds no kit device")
    return devices


# extracted netlists

FIXED_WIDTH = re.compile(r"^(res_xhigh_po)_(\d+)p(\d+)$")
# nets the sensitivity view adds in series with every gate and segment
VIEW_NETS = ("sg_", "sr_")


def _wiring_capacitor(words: list[str], line: str) -> None:
    if len(words) != 4:
        raise CircuitError(f"a wiring capacitor takes two nets and a value in: {line}")
    try:
        farads = float(words[3])
    except ValueError:
        raise CircuitError(f"capacitance {words[3]!r} does not parse in: {line}") from None
    if not 0.0 < farads < 1e-9:
        raise CircuitError(f"capacitance {words[3]} is not a wiring capacitor in: {line}")


def _kit_line(words: list[str], line: str, fixed_widths: tuple[float, ...]) -> str:
    kind = kit_kind(line)
    if kind is None:
        raise CircuitError(f"not a kit device, and the extracted netlist must be flat: {line}")
    match = FIXED_WIDTH.match(kind)
    if match is None:
        return line
    # the kit's fixed-width cell holds one res_xhigh_po of its width, written
    # out here so that the breakdown reaches the segment's head and body nets
    width = float(f"{match[2]}.{match[3]}")
    if width not in fixed_widths:
        raise CircuitError(f"{KIT_PREFIX}{kind} is not one of the kit's fixed widths in: {line}")
    if any(word.lower().startswith("w=") for word in words):
        raise CircuitError(f"a fixed-width resistor is given a width in: {line}")
    model = next(index for index, word in enumerate(words) if word.lower() == f"{KIT_PREFIX}{kind}")
    words = [*words[:model], f"{KIT_PREFIX}{match[1]}", f"w={width:g}", *words[model + 1:]]
    return " ".join(words)


def read_extracted(path: Path, name: str, ports: list[str], fixed_widths: tuple[float, ...]) -> str:
    """An extracted subcircuit of kit devices and wiring capacitors, as the breakdown and the Monte Carlo read it.

    The kit's fixed-width res_xhigh_po cells become the base device at their
    width. Any line other than a kit device, a capacitor or a comment fails.
    """
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"no extracted netlist at {path}")
    text = path.read_text(errors="replace")

    # one subcircuit with the schematic's ports
    strays: list[str] = []
    cells = _subcircuits(text, strays)
    if list(cells) != [name.lower()]:
        raise CircuitError(f"{path} holds subcircuits {', '.join(cells) or 'none'}, not exactly {name}")
    formal, body = cells[name.lower()]
    if formal != [port.lower() for port in ports]:
        raise CircuitError(f"{path} gives {name} the ports {' '.join(formal)}, not {' '.join(ports)}")
    if strays:
        raise CircuitError(f"line outside {name} in {path}: {strays[0]}")

    # kit devices and wiring capacitors only
    lines, names = [f".subckt {name} {' '.join(ports)}"], set()
    for line in body:
        words = line.split()
        element = words[0].lower()
        if element in names:
            raise CircuitError(f"{words[0]} is named twice in {path}")
        names.add(element)
        clash = [word for word in words[1:] if word.lower().startswith(VIEW_NETS)]
        if clash:
            raise CircuitError(f"net {clash[0]} would clash with the sensitivity view's own nets in: {line}")
        if element[0] == "c":
            _wiring_capacitor(words, line)
            lines.append(line)
        elif element[0] == "x":
            lines.append(_kit_line(words, line, fixed_widths))
        else:
            raise CircuitError(f"neither a kit device nor a capacitor in {path}: {line}")
    if not any(kit_kind(line) for line in lines[1:]):
        raise CircuitError(f"{path} holds no kit device")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
