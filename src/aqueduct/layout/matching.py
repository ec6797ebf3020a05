"""Checks of the matched groups on the drawn shapes: dummies at the units' pitch, covers alike."""
import gdstk

from .primitives import GRID, Drawing, LayoutError

Box = tuple[float, float, float, float]

# layers that must lie over every unit of a group alike or over none
COVERS = ("capm", "met3", "met4")
# a grid step along one edge of a 1 um gate
COVER_TOLERANCE = 0.005


def _shapes(drawing: Drawing, layer: str, box: Box) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in drawing.rects
            if rect.layer == layer and rect.x0 < box[2] and rect.x1 > box[0] and rect.y0 < box[3] and rect.y1 > box[1]]


def _area(polygons: list[gdstk.Polygon]) -> float:
    return sum(polygon.area() for polygon in polygons)


def gate_areas(drawing: Drawing, box: Box) -> list[Box]:
    """Every gate (poly over diffusion) wholly inside `box`, from the left and then from the bottom."""
    clip = [gdstk.rectangle(box[:2], box[2:])]
    diffusion = gdstk.boolean(_shapes(drawing, "diff", box), clip, "and", precision=1e-4)
    poly = gdstk.boolean(_shapes(drawing, "poly", box), clip, "and", precision=1e-4)
    found = []
    for polygon in gdstk.boolean(poly, diffusion, "and", precision=1e-4):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0 / GRID) * GRID, round(y0 / GRID) * GRID, round(x1 / GRID) * GRID,
                      round(y1 / GRID) * GRID))
    if not found:
        raise LayoutError(f"no gate inside {box}")
    return sorted(found, key=lambda gate: (gate[0], gate[1]))


def channels(drawing: Drawing) -> list[Box]:
    """Every gate of a drawing, from the left: where a stacked capm may lie."""
    rects = drawing.rects
    return gate_areas(drawing, (min(rect.x0 for rect in rects), min(rect.y0 for rect in rects),
                                max(rect.x1 for rect in rects), max(rect.y1 for rect in rects)))


def check_pitch(name: str, starts: list[float]) -> None:
    """Units, dummies included, at one pitch: every step between neighbours equal within half a grid step."""
    if len(starts) < 3:
        raise LayoutError(f"{name}: {len(starts)} units give no pitch to hold the dummies to")
    steps = [second - first for first, second in zip(starts, starts[1:])]
    if max(steps) - min(steps) > GRID / 2:
        listed = ", ".join(f"{step:.3f}" for step in steps)
        raise LayoutError(f"{name}: the units and dummies are not at one pitch (steps {listed} um)")


def covers(drawing: Drawing, gate: Box) -> dict[str, float]:
    """The fraction of a gate under each cover layer."""
    area = (gate[2] - gate[0]) * (gate[3] - gate[1])
    clip = [gdstk.rectangle(gate[:2], gate[2:])]
    return {layer: _area(gdstk.boolean(_shapes(drawing, layer, gate), clip, "and", precision=1e-4)) / area
            for layer in COVERS}


def check_covered_alike(drawing: Drawing, name: str, gates: list[Box]) -> None:
    """capm, met3 and met4 over every gate of a group alike, or over none."""
    if not gates:
        raise LayoutError(f"{name}: no gates to judge")
    found = [covers(drawing, gate) for gate in gates]
    for layer in COVERS:
        fractions = [entry[layer] for entry in found]
        if max(fractions) - min(fractions) > COVER_TOLERANCE:
            most = max(range(len(gates)), key=lambda index: fractions[index])
            least = min(range(len(gates)), key=lambda index: fractions[index])
            raise LayoutError(f"{name}: {layer} covers {fractions[most]:.0%} of the gate at {gates[most][:2]} "
                              f"and {fractions[least]:.0%} of the one at {gates[least][:2]}")


def centroids(drawing: Drawing, nets: tuple[str, ...], box: Box) -> dict[str, tuple[float, float]]:
    """Mean place of each net's diffusion contacts inside `box`: a device's centroid, read off its drains."""
    found = {}
    for net in nets:
        cuts = [rect for rect in drawing.rects if rect.layer == "licon" and rect.net == net
                and box[0] <= rect.x0 and rect.x1 <= box[2] and box[1] <= rect.y0 and rect.y1 <= box[3]]
        if not cuts:
            raise LayoutError(f"no contact of {net} inside {box}")
        found[net] = (sum(r.x0 + r.x1 for r in cuts) / (2 * len(cuts)), sum(r.y0 + r.y1 for r in cuts) / (2 * len(cuts)))
    return found


def check_centroids(found: dict[str, tuple[float, float]]) -> None:
    """Every device of a matched group on one centroid, within one grid step."""
    xs = [x for x, _ in found.values()]
    ys = [y for _, y in found.values()]
    if max(xs) - min(xs) > GRID or max(ys) - min(ys) > GRID:
        places = ", ".join(f"{net} ({x:.3f}, {y:.3f})" for net, (x, y) in found.items())
        raise LayoutError(f"the matched devices do not share a centroid: {places}")
