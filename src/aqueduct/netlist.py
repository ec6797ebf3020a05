from .blocks import MirrorArray
from .devices import Mosfet


def instance(name: str, device: Mosfet, drain: str, gate: str, source: str, bulk: str) -> str:
    return f"X{name} {drain} {gate} {source} {bulk} {device.model} w={device.w:g} l={device.l:g}"


def mirror_array(block: MirrorArray) -> str:
    """Subcircuit of the mirror array, one line a drawn segment."""
    lines = [f".subckt mirror_array {' '.join(block.ports)}"]
    units = ["R"] + [str(k) for k in range(1, block.outputs + 1)]
    for unit in units:
        drain = "IREF" if unit == "R" else f"OUT{unit}"
        for segment in range(1, block.segments + 1):
            middle = f"m{unit.lower()}_{segment}"
            tag = f"{unit.lower()}_{segment}"
            lines.append(instance(f"u{tag}", block.segment, middle, "IREF", "VSS", "VSS"))
            cascode = Mosfet(block.cascode.name, block.cascode.kind, block.segment.w, block.cascode.l)
            lines.append(instance(f"c{tag}", cascode, drain, "NCAS", middle, "VSS"))
    lines.append(".ends mirror_array")
    return "\n".join(lines) + "\n"
