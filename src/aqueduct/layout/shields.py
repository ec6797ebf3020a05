import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .primitives import LABEL, LAYERS, PIN

METALS = ("met1", "met2", "met3", "met4")
PLATE = {"met1": "li1", "met2": "met1", "met3": "met2", "met4": "met3"}
MIN_SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
PASS_PERCENT = 95

# distribution lines and their shield nets
LINES = {"IREF": "VSS", "NCAS": "VSS"} | {f"OUT{k}": "VDD" for k in range(1, 9)}


@dataclass(frozen=True)
class Ring:
    name: str
    cell: str | None
    tap: str
    rail: str


# a cell of None is the top cell
RINGS = (
    Ring("array", "mirror_array", "p", "VSS"),
    Ring("core NMOS", "bias_core", "p", "VSS"),
    Ring("core n-well", "bias_core", "n", "VDD"),
    Ring("block", None, "p", "VSS"),
)

CONTACTS = (("licon", "tap"), ("licon", "diff"), ("licon", "poly"), ("licon", "li1"), ("mcon", "li1"),
            ("mcon", "met1"), ("via", "met1"), ("via", "met2"), ("via2", "met2"), ("via2", "met3"),
            ("via3", "met3"), ("via3", "met4"), ("capm_via", "capm"), ("capm_via", "met4"))


class CheckError(Exception):
    pass


def flat(layout: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    index = layout.find_layer(*LAYERS[layer])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def pin_shapes(layout: db.Layout, cell: db.Cell, metal: str) -> db.Region:
    index = layout.find_layer(*PIN[metal])
    return db.Region() if index is None else db.Region(cell.shapes(index))


def own(layout: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    index = layout.find_layer(*LAYERS[layer])
    return db.Region() if index is None else db.Region(cell.shapes(index))


class Nets:
    """Flat connectivity of a cell, its nets named by the labels of every cell below it."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        drawn = ("tap", "diff", "diffres", "poly", "poly_rs", "licon", "li1", "mcon", "via", "via2", "via3", "capm")
        shapes = {name: flat(layout, top, name) for name in drawn + METALS}
        # a via3 on capm lands on the capacitor's top plate, not on the met3 under it
        self.layers = {
            "tap": shapes["tap"],
            "diff": shapes["diff"] - shapes["poly"] - shapes["diffres"],
            "poly": shapes["poly"] - shapes["poly_rs"],
            "capm": shapes["capm"],
            "via3": shapes["via3"] - shapes["capm"],
            "capm_via": shapes["via3"] & shapes["capm"],
        }
        for name in ("licon", "li1", "mcon", "via", "via2") + METALS:
            self.layers.setdefault(name, shapes[name])
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        for name, region in self.layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for via, metal in CONTACTS:
            self.l2n.connect(self.layers[via], self.layers[metal])
        self.l2n.extract_netlist()

        # names from labels
        self.nets: dict[int, db.Net] = {}
        self.names: dict[int, set[str]] = {}
        for metal in ("li1",) + METALS:
            for spec in (LABEL[metal], PIN[metal]):
                index = layout.find_layer(*spec)
                if index is None:
                    continue
                for text in db.Texts(top.begin_shapes_rec(index)).each():
                    net = self.l2n.probe_net(self.layers[metal], text.position())
                    if net is None:
                        where = text.position().to_dtype(layout.dbu)
                        raise CheckError(f"label {text.string} on {metal} at ({where.x:.3f}, {where.y:.3f}) "
                                         f"lies on no {metal} shape")
                    self.nets[net.cluster_id] = net
                    self.names.setdefault(net.cluster_id, set()).add(text.string)

        shorts = [" and ".join(sorted(names)) for names in self.names.values() if len(names) > 1]
        if shorts:
            raise CheckError("; ".join(f"short: {names} on one net" for names in sorted(shorts)))

    def named(self, name: str, layer: str) -> db.Region:
        region = db.Region()
        for key, names in self.names.items():
            if name in names:
                region += self.l2n.shapes_of_net(self.nets[key], self.layers[layer], True)
        return region.merged()

    def labelled(self, name: str) -> bool:
        return any(name in names for names in self.names.values())

    def names_on(self, layer: str, region: db.Region) -> list[str]:
        found = set()
        for key, names in self.names.items():
            if not self.l2n.shapes_of_net(self.nets[key], self.layers[layer], True).interacting(region).is_empty():
                found |= names
        return sorted(found)


# intervals along a run

def spans(region: db.Region, horizontal: bool) -> list[tuple[int, int]]:
    ends = sorted((box.left, box.right) if horizontal else (box.bottom, box.top)
                  for box in (polygon.bbox() for polygon in region.each()))
    merged: list[list[int]] = []
    for low, high in ends:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [(low, high) for low, high in merged]


def overlap(first: list[tuple[int, int]], second: list[tuple[int, int]]) -> list[tuple[int, int]]:
    both = []
    for a0, a1 in first:
        for b0, b1 in second:
            if min(a1, b1) > max(a0, b0):
                both.append((max(a0, b0), min(a1, b1)))
    return both


def outside(intervals: list[tuple[int, int]], start: int, end: int) -> list[tuple[int, int]]:
    gaps, position = [], start
    for low, high in intervals:
        if low > position:
            gaps.append((position, low))
        position = max(position, high)
    if position < end:
        gaps.append((position, end))
    return gaps


def piece_coverage(box: db.Box, run: db.Region, beside: db.Region, plate: db.Region, window: int) -> tuple[int, int]:
    """Run length and covered length of one rectangle of a line, in database units."""

    def touches(x0: int, y0: int, x1: int, y1: int) -> bool:
        return not (run & db.Region(db.Box(x0, y0, x1, y1))).is_empty()

    # a piece joined to the line at both ends of one axis runs along that axis, so that a
    # landing pad wider than its line reads as a short, wide piece and is dropped
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    along_x = touches(left - 1, bottom, left, top) and touches(right, bottom, right + 1, top)
    along_y = touches(left, bottom - 1, right, bottom) and touches(left, top, right, top + 1)
    horizontal = along_x if along_x != along_y else box.width() >= box.height()
    start, end = (box.left, box.right) if horizontal else (box.bottom, box.top)
    low, high = (box.bottom, box.top) if horizontal else (box.left, box.right)
    if end - start < high - low:
        return 0, 0

    def strip(first: int, second: int) -> db.Region:
        return db.Region(db.Box(start, first, end, second) if horizontal else db.Box(first, start, second, end))

    # the window is one database unit wider, so that a shield at exactly twice the space counts;
    # an edge where the line continues into its next piece is no side of the line
    below = spans((beside & strip(low - window - 1, low)) + (run & strip(low - 1, low)), horizontal)
    above = spans((beside & strip(high, high + window + 1)) + (run & strip(high, high + 1)), horizontal)
    under = outside(spans(strip(low, high) - plate, horizontal), start, end)
    covered = overlap(overlap(below, above), under)
    return end - start, sum(b - a for a, b in covered)


def judge_line(layout: db.Layout, top: db.Cell, nets: Nets, line: str) -> tuple[str, bool]:
    shield = LINES[line]
    metals, length, covered = [], 0, 0
    for metal in reversed(METALS):
        # the pin on the block's edge is where the run ends, not part of it
        run = ((own(layout, top, metal) - pin_shapes(layout, top, metal)) & nets.named(line, metal)).merged()
        if run.is_empty():
            continue
        metals.append(metal)
        window = round(2 * MIN_SPACE[metal] / layout.dbu)
        beside = nets.named(shield, metal) & run.sized(window + 2)
        plate = nets.named(shield, PLATE[metal]) & run.sized(2)
        # corners and pads come out shorter than they are wide and are left out of both sums;
        # a piece at an off-grid angle is not judged and counts as uncovered
        for piece in run.decompose_convex_to_region(db.Polygon.PO_any).each():
            piece_length, piece_covered = piece_coverage(piece.bbox(), run, beside, plate, window)
            if not piece.is_box():
                piece_covered = 0
            length += piece_length
            covered += piece_covered
    if length == 0:
        return f"{line}: no run in the top cell: fail", False
    passed = 100 * covered >= PASS_PERCENT * length
    # rounded down, so that a miss never prints as 95.0
    percent = math.floor(1000 * covered / length) / 10
    verdict = "pass" if passed else "fail"
    return f"{line} {'+'.join(metals)} covered {percent:.1f} % of {length * layout.dbu:.2f} um: {verdict}", passed


def placements(layout: db.Layout, cell: db.Cell, target: str, trans: db.ICplxTrans):
    if cell.name == target:
        yield trans
        return
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for step in instance.cell_inst.each_cplx_trans():
            yield from placements(layout, child, target, trans * step)


def judge_ring(layout: db.Layout, top: db.Cell, nets: Nets, ring: Ring) -> list[tuple[str, bool]]:
    target = top.name if ring.cell is None else ring.cell
    found = list(placements(layout, top, target, db.ICplxTrans()))
    if not found:
        raise CheckError(f"ring {ring.name}: no instance of {target} in {top.name}")
    nwell = flat(layout, top, "nwell")
    verdicts = []
    for trans in found:
        cell = layout.cell(target)
        tap = flat(layout, cell, "tap").transformed(trans)
        diff = flat(layout, cell, "diff").transformed(trans)
        taps = tap - nwell if ring.tap == "p" else tap & nwell
        guarded = diff if ring.tap == "p" else diff & nwell
        name = ring.name
        if len(found) > 1:
            name += f" at ({trans.disp.x * layout.dbu:.3f}, {trans.disp.y * layout.dbu:.3f})"
        if guarded.is_empty():
            verdicts.append((f"ring {name}: no diffusion to guard: fail", False))
            continue
        loop = None
        for polygon in taps.merged().each():
            if polygon.holes() and (guarded - db.Region(polygon).holes()).is_empty():
                loop = db.Region(polygon)
                break
        if loop is None:
            verdicts.append((f"ring {name}: open: fail", False))
            continue
        rails = nets.names_on("tap", loop)
        passed = rails == [ring.rail]
        verdicts.append((f"ring {name}: closed, {'+'.join(rails) or 'no label'}: {'pass' if passed else 'fail'}",
                         passed))
    return verdicts


def check(path: Path, cell_name: str) -> tuple[list[str], bool]:
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        raise CheckError(f"{path}: no cell {cell_name}")

    own_labels = set()
    for metal in ("li1",) + METALS:
        for spec in (LABEL[metal], PIN[metal]):
            index = layout.find_layer(*spec)
            if index is not None:
                own_labels |= {text.string for text in db.Texts(top.shapes(index)).each()}
    known = set(LINES) | {ring.rail for ring in RINGS} | set(LINES.values())
    unknown = sorted(own_labels - known)
    if unknown:
        raise CheckError(f"unknown net {unknown[0]} labelled in {cell_name}")

    nets = Nets(layout, top)
    for name in list(LINES) + sorted(known - set(LINES)):
        if not nets.labelled(name):
            raise CheckError(f"no label names {name}")
        # a label inside the core or the array names the net too, but every port and line must be named on top
        if name not in own_labels:
            raise CheckError(f"{name} is not labelled in {cell_name} itself")

    verdicts = [judge_line(layout, top, nets, line) for line in LINES]
    for ring in RINGS:
        verdicts += judge_ring(layout, top, nets, ring)
    return [text for text, _ in verdicts], all(passed for _, passed in verdicts)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="aqueduct check shields")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="bias_tree")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.gds, args.cell)
    except CheckError as error:
        print(error)
        print("shields: fail")
        return 1
    for line in lines:
        print(line)
    print(f"shields: {'pass' if passed else 'fail'}")
    return 0 if passed else 1
