from .layout.contacts import RING
from .layout.primitives import IMPLANT_ENCLOSE, Drawing

METALS = ("li1", "met1", "met2", "met3", "met4")
PIN_CLEARANCE = 0.2


def _rect(x0: float, y0: float, x1: float, y1: float) -> str:
    return f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"


def obstructions(drawing: Drawing) -> list[tuple[str, tuple[float, float, float, float]]]:
    """One box a metal over the block's inside, kept clear of the pins on that metal."""
    found = []
    for metal in METALS:
        shapes = [rect for rect in drawing.all_rects() if rect.layer == metal]
        if not shapes:
            continue
        x0, y0 = min(r.x0 for r in shapes), min(r.y0 for r in shapes)
        x1, y1 = max(r.x1 for r in shapes), max(r.y1 for r in shapes)
        if any(pin.layer == metal and pin.use != "SIGNAL" for pin in drawing.pins):
            # inside the guard ring, whose met1 is a supply pin
            inset = IMPLANT_ENCLOSE + RING
            x0, y0, x1, y1 = inset, inset, drawing.width - inset, drawing.height - inset
        for pin in drawing.pins:
            if pin.layer != metal:
                continue
            if pin.use != "SIGNAL" and pin.y1 < drawing.height:
                continue
            if pin.x0 <= 0:
                x0 = max(x0, pin.x1 + PIN_CLEARANCE)
            if pin.x1 >= drawing.width:
                x1 = min(x1, pin.x0 - PIN_CLEARANCE)
            if pin.y1 >= drawing.height:
                y1 = min(y1, pin.y0)
        found.append((metal, (x0, y0, x1, y1)))
    return found


def write(drawing: Drawing, directions: dict[str, str] | None = None) -> str:
    directions = directions or {}
    lines = [
        f"# {drawing.name}, written by aqueduct build from the sized block; not edited by hand",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {drawing.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {drawing.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {drawing.width:.3f} BY {drawing.height:.3f} ;",
    ]
    names = list(dict.fromkeys(pin.name for pin in drawing.pins))
    for name in names:
        pins = [pin for pin in drawing.pins if pin.name == name]
        use = pins[0].use
        lines += [f"  PIN {name}", f"    DIRECTION {directions.get(name, 'INOUT')} ;", f"    USE {use} ;", "    PORT"]
        for layer in dict.fromkeys(pin.layer for pin in pins):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(p.x0, p.y0, p.x1, p.y1)}" for p in pins if p.layer == layer]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, box in obstructions(drawing):
        lines += [f"    LAYER {metal} ;", f"      {_rect(*box)}"]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
