from collections.abc import Sequence
from dataclasses import dataclass

from .blocks import BiasCore, BiasTree, MirrorArray
from .devices import MimCapacitor, MosCapacitor, Mosfet, Resistor
from .diffusion import Junctions
from .layout.mirror_array import Stack

# the res_xhigh_po card takes its body length as l - 0.0592 um
XHIGH_LENGTH_OFFSET = 0.0592
# ideal capacitors for the drawn core's wiring, in the sizer's bench decks only;
# every kit instance is an X line, so a C name cannot clash with one
WIRING_PREFIX = "Cwiring"


def instance(name: str, device: Mosfet, drain: str, gate: str, source: str, bulk: str,
             junctions: Junctions | None = None) -> str:
    """One transistor with the drain and source junctions of its drawn fingering."""
    junctions = junctions or device.junctions()
    return f"X{name} {drain} {gate} {source} {bulk} {device.model} w={device.w:g} l={device.l:g} {junctions.words()}"


def resistor(name: str, device: Resistor, top: str, bottom: str, body: str = "VSS", scale: float = 1.0) -> str:
    length = device.l
    if device.kind == "res_xhigh_po" and scale != 1.0:
        length = XHIGH_LENGTH_OFFSET + (device.l - XHIGH_LENGTH_OFFSET) * scale
    return f"X{name} {top} {bottom} {body} {device.model} w={device.w:g} l={length:.6g}"


def mos_capacitor(name: str, device: MosCapacitor, gate: str, rail: str) -> str:
    """A transistor with its drain, source and bulk on the rail."""
    return instance(name, Mosfet(device.name, device.kind, device.w, device.l), rail, gate, rail, rail)


def mim(name: str, device: MimCapacitor, top: str, bottom: str) -> str:
    return f"X{name} {top} {bottom} {device.model} w={device.w:g} l={device.l:g}"


def mirror_array(block: MirrorArray, name: str = "mirror_array") -> str:
    """Subcircuit of the mirror array, one line a drawn segment."""
    lines = [f".subckt {name} {' '.join(block.ports)}"]
    units = ["R"] + [str(k) for k in range(1, block.outputs + 1)]
    lower, upper = Stack(block.segment.w, block.segment.l, block.cascode.l).junctions()
    for unit in units:
        drain = "IREF" if unit == "R" else f"OUT{unit}"
        for segment in range(1, block.segments_of(unit) + 1):
            middle = f"m{unit.lower()}_{segment}"
            tag = f"{unit.lower()}_{segment}"
            lines.append(instance(f"u{tag}", block.segment, middle, "IREF", "VSS", "VSS", lower))
            cascode = Mosfet(block.cascode.name, block.cascode.kind, block.segment.w, block.cascode.l)
            lines.append(instance(f"c{tag}", cascode, drain, "NCAS", middle, "VSS", upper))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


@dataclass
class Instance:
    """One kit device of a block and the nets it joins, in the kit's terminal order."""

    name: str
    device: Mosfet | Resistor | MosCapacitor | MimCapacitor
    nets: tuple[str, ...]
    scale: float = 1.0

    def line(self) -> str:
        device = self.device
        if isinstance(device, Mosfet):
            return instance(self.name, device, *self.nets)
        if isinstance(device, Resistor):
            return resistor(self.name, device, *self.nets, scale=self.scale)
        if isinstance(device, MosCapacitor):
            return mos_capacitor(self.name, device, *self.nets)
        return mim(self.name, device, *self.nets)


def _series(tag: str, device: Resistor, top: str, count: int, scale: float, bottom: str = "") -> tuple[list[Instance], str]:
    """Equal segments in series from top; the last ends on bottom if given, else on a node of its own."""
    parts, node = [], top
    for index in range(1, count + 1):
        following = bottom if bottom and index == count else f"{tag.lower()}{index}"
        parts.append(Instance(f"{tag}_{index}", device, (node, following, "VSS"), scale))
        node = following
    return parts, node


def _trim(tag: str, device: Resistor, top: str, bottom: str) -> list[Instance]:
    """A trim as the equal straight pieces it is drawn as, in series."""
    count, piece = device.pieces()
    piece_device = Resistor(device.name, device.kind, device.w, piece)
    parts, node = [], top
    for index in range(1, count + 1):
        following = bottom if index == count else f"{tag.lower()}_{index}"
        parts.append(Instance(f"{tag}_{index}", piece_device, (node, following, "VSS")))
        node = following
    return parts


def _chain(core: BiasCore, tag: str, top: str, scale: float) -> list[Instance]:
    parts = [Instance(f"{tag}_d1", core.segment, ("VSS", "VSS", "VSS"), scale)]
    segments, node = _series(tag, core.segment, top, core.segments, scale)
    parts += segments
    parts.append(Instance(f"{tag}_d2", core.segment, ("VSS", "VSS", "VSS"), scale))
    parts += _trim(f"{tag}t", core.trim, node, "VSS")
    return parts


def _fed_diode(core: BiasCore, tag: str, node: str, diode: Mosfet, count: int,
               res: Resistor, trim: Resistor, bottom: str, scale: float) -> list[Instance]:
    """A PMOS copy of the core current into diode-connected NMOS over a resistor and its trim."""
    parts = [
        Instance(f"{tag}p", core.pbias, (f"{tag}p", "PG", "VDD", "VDD")),
        Instance(f"{tag}pc", core.pcas, (node, "PC", f"{tag}p", "VDD")),
    ]
    names = [tag] if count == 1 else [f"{tag}_{index}" for index in range(1, count + 1)]
    parts += [Instance(name, diode, (node, node, f"{tag}x", "VSS")) for name in names]
    parts.append(Instance(f"r{tag}", res, (f"{tag}x", f"{tag}t", "VSS"), scale))
    parts += _trim(f"r{tag}t", trim, f"{tag}t", bottom)
    return parts


def leaker(device: Mosfet, res: Resistor, segments: int, mirror: Mosfet, scale: float = 1.0) -> list[Instance]:
    """The native leaker over its resistor chain, mirrored from VDD onto the sense node sn."""
    parts = [Instance("lk", device, ("lp", "VSS", "ls", "VSS"))]
    parts += _series("RL", res, "ls", segments, scale, bottom="VSS")[0]
    parts.append(Instance("lkp", mirror, ("lp", "lp", "VDD", "VDD")))
    parts.append(Instance("lko", mirror, ("sn", "lp", "VDD", "VDD")))
    return parts


def core_instances(core: BiasCore, res_scale: float = 1.0, copy_scale: float = 1.0) -> list[Instance]:
    """Every device of the reference core with its nets, for the netlist and the layout alike.

    res_scale stretches every res_xhigh_po body and copy_scale widens the
    array's feed; both are for study decks only.
    """
    copy = core.copy
    if copy_scale != 1.0:
        copy = Mosfet(copy.name, copy.kind, copy.w * copy_scale, copy.l, copy.fingers, copy.drain_inner)
    parts = []
    add = parts.append

    # main loop
    add(Instance("m3", core.pmos, ("p3", "PG", "VDD", "VDD")))
    add(Instance("m3c", core.pcas, ("ng", "PC", "p3", "VDD")))
    add(Instance("m1c", core.ncas, ("ng", "nc1", "d1", "VSS")))
    add(Instance("m1", core.nmos, ("d1", "ng", "VSS", "VSS")))
    add(Instance("m4", core.pmos, ("p4", "PG", "VDD", "VDD")))
    add(Instance("m4c", core.pcas, ("PG", "PC", "p4", "VDD")))
    add(Instance("m2c", core.ncas, ("PG", "nc2", "d2", "VSS")))
    for index in range(1, core.k + 1):
        add(Instance(f"m2_{index}", core.nmos, ("d2", "ng", "s2", "VSS")))
    parts += _chain(core, "R", "s2", res_scale)

    # the array's feed
    add(Instance("cp", copy, ("pcp", "PG", "VDD", "VDD")))
    add(Instance("cpc", core.copy_cascode, ("IREF", "PC", "pcp", "VDD")))

    # cascode gates: M1's, M2's lifted by a copy of the resistor chain, the array's
    parts += _fed_diode(core, "b1", "nc1", core.nbias, 1, core.rb, core.rb_trim, "VSS", res_scale)
    parts += _fed_diode(core, "b2", "nc2", core.nbias, 1, core.rb, core.rb_trim, "y2", res_scale)
    parts += _chain(core, "C", "y2", res_scale)
    parts += _fed_diode(core, "bn", "NCAS", core.array_diode, core.array_diodes, core.rn, core.rn_trim, "VSS", res_scale)

    # pmos cascode gate
    add(Instance("rp", core.rp, ("VDD", "xpt", "VSS"), res_scale))
    parts += _trim("rpt", core.rp_trim, "xpt", "xp")
    add(Instance("bp", core.pdiode, ("PC", "PC", "xp", "VDD")))
    add(Instance("bpc", core.ncas, ("PC", "nc1", "bpn", "VSS")))
    add(Instance("bpn", core.nmos, ("bpn", "ng", "VSS", "VSS")))

    # start-up: the leaker's current, mirrored, lifts the sense node until the core's copy holds it down
    parts += leaker(core.leaker, core.leak_res, core.leak_segments, core.leak_mirror, res_scale)
    add(Instance("snc", core.sense_cascode, ("sn", "nc1", "snx", "VSS")))
    add(Instance("sn", core.sense, ("snx", "ng", "VSS", "VSS")))
    add(Instance("i1", core.injector, ("PG", "sn", "VSS", "VSS")))
    add(Instance("i2", core.injector, ("PC", "sn", "VSS", "VSS")))
    add(Instance("i3", core.injector, ("VDD", "sn", "nc1", "VSS")))
    add(Instance("i4", core.injector, ("VDD", "sn", "nc2", "VSS")))

    # bypass
    for part in core.bypass:
        tag = part.line.lower()
        for index in range(1, part.mos_count + 1):
            add(Instance(f"bm{tag}_{index}", part.mos, (part.line, part.rail)))
        for index in range(1, part.mim_count + 1):
            add(Instance(f"bc{tag}_{index}", part.mim, (part.line, part.rail)))
    return parts


def bias_core(core: BiasCore, res_scale: float = 1.0, copy_scale: float = 1.0, name: str = "bias_core",
              wiring: Sequence[tuple[str, str, float]] = ()) -> str:
    """Subcircuit of the reference core.

    `wiring` adds an ideal capacitor (two of the core's nets and farads) for
    each coupling of the drawn core; a net the core lacks fails.
    """
    parts = core_instances(core, res_scale, copy_scale)
    lines = [f".subckt {name} {' '.join(core.ports)}"]
    lines += [part.line() for part in parts]
    nets = set(core.ports) | {net for part in parts for net in part.nets}
    for index, (first, second, farads) in enumerate(wiring, 1):
        unknown = [net for net in (first, second) if net not in nets]
        if unknown:
            raise ValueError(f"wiring capacitor {first} to {second}: the core has no net {unknown[0]}")
        lines.append(f"{WIRING_PREFIX}{index} {first} {second} {farads:.6e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def bias_tree(tree: BiasTree, name: str = "bias_tree", core: str = "bias_core", array: str = "mirror_array") -> str:
    """Subcircuit of the whole block."""
    lines = [
        f".subckt {name} {' '.join(tree.ports)}",
        f"Xcore VDD VSS IREF NCAS {core}",
        "Xarray IREF NCAS " + " ".join(f"OUT{k}" for k in range(1, tree.array.outputs + 1)) + f" VSS VDD {array}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def bias_tree_netlist(tree: BiasTree, res_scale: float = 1.0, copy_scale: float = 1.0, tag: str = "",
                      wiring: Sequence[tuple[str, str, float]] = ()) -> str:
    """The block with every subcircuit it needs; a tag renames them so that variants share a deck."""
    names = {"core": f"bias_core{tag}", "array": f"mirror_array{tag}"}
    return "\n".join([
        bias_core(tree.core, res_scale, copy_scale, names["core"], wiring),
        mirror_array(tree.array, names["array"]),
        bias_tree(tree, f"bias_tree{tag}", **names),
    ])


# sensitivity view

KIT_PREFIX = "sky130_fd_pr__"
GATE_SOURCE = "Vg_"
SEGMENT_SOURCE = "Vr_"


def kit_kind(line: str) -> str | None:
    """The kit device kind of an instance line, or None for anything else."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    for word in words[1:]:
        if "=" in word:
            break
        if word.lower().startswith(KIT_PREFIX):
            return word[len(KIT_PREFIX):].lower()
    return None


def _is_resistor(kind: str) -> bool:
    return kind.startswith("res_")


def is_capacitor(line: str) -> bool:
    """A MIM, or a transistor whose drain, source and bulk share one net: neither carries DC current."""
    kind = kit_kind(line)
    if kind is None:
        return False
    if kind.startswith("cap_"):
        return True
    if _is_resistor(kind):
        return False
    nets = [word for word in line.split()[1:] if "=" not in word][:4]
    return len(nets) == 4 and nets[0] == nets[2] == nets[3]


def sensitivity_view(text: str) -> str:
    """The same netlist with a zero-volt source in series with every gate and every resistor segment.

    Capacitors carry no DC current, so mismatch in them moves no output and
    they get no source.

    A gate source Vg_<name> lifts the device's gate above its net, and a
    segment source Vr_<name> sits between the segment's first terminal and
    its net, so its current is the segment's current.
    """
    lines = []
    for line in text.splitlines():
        kind = kit_kind(line)
        if kind is None or is_capacitor(line):
            lines.append(line)
            continue
        words = line.split()
        name = words[0][1:]
        if _is_resistor(kind):
            net = words[1]
            words[1] = f"sr_{name}"
            lines.append(f"{SEGMENT_SOURCE}{name} {net} {words[1]} 0")
        else:
            net = words[2]
            words[2] = f"sg_{name}"
            lines.append(f"{GATE_SOURCE}{name} {words[2]} {net} 0")
        lines.append(" ".join(words))
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
