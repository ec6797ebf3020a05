"""The reference core's drawing: rows of the sized devices in one p-tap ring, the PMOS in one n-well."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, replace

from ..blocks import BiasCore
from ..devices import Mosfet, Resistor
from .. import netlist
from .contacts import NWELL_ENCLOSE, RING, guard_ring
from .matching import Box, centroids, channels, check_centroids, check_covered_alike, check_pitch, gate_areas
from .passives import CAPM_TO_MET3, MET3_ENCLOSE_CAPM, MET4_ENCLOSE_VIA3, VIA3, drawn_trim, stacked_mim, trim_tile, xhigh_chain
from .primitives import GRID, IMPLANT_ENCLOSE, Drawing, LayoutError, Rect, Tile, snap
from .rows import ROW_GAP, SPINE, SPINE_PITCH, Placed, Row, draw_rows, stack_on
from .transistors import finger_tile, mosfet_tile, native_tile

RING_SPACE = 0.65       # tiles to the p-tap ring and the n-well's edge
WELL_SPACE = 1.5        # n-well to the p-tap ring
WELL_ABOVE_ROWS = 0.8   # n-well over the last substrate row's band
PORTS = ("VDD", "VSS", "IREF", "NCAS")
RAILS = ("VSS", "VDD")
PIN_HEIGHT = 0.5
# NCAS leaves a spine pitch further from IREF than its spine, so that the block runs a VSS shield between them
PIN_STEP = {"NCAS": SPINE_PITCH}
MET3_SPACE = 0.3
MIM_STRAP = 1.0
MIM_LANE = 0.5
MET4_SPACE = 0.4        # m4.5ab, beside a sheet wider than 3 um
# matched units keep clear of every spine that passes their band, which the
# tiles' own margins round their gates already do; a MIM's bottom plate keeps
# the kit's 1.2 um from other met3, and its band is widened by that much, so
# that a spine ending beside it counts as passing
CLEAR_GAP = 0.0
PLATE_GAP = snap(CAPM_TO_MET3 - MET3_ENCLOSE_CAPM)
WIDTH_ROUNDS = 6
# the rows' first width: the budget's 80 um outline less the rings
FIRST_WIDTH = 72.75

# spines from the outer edge inward: M1's gate line and M2's source between
# VSS spines, PG outermost and PC between VDD spines, so that no other net's
# track crosses them
LEFT_OUTER = ("VSS:shield", "ng", "s2", "VSS")
RIGHT_OUTER = ("PG", "VDD:shield", "PC", "VDD")
SHIELDED = {"VSS:shield": ("ng", "s2"), "VDD:shield": ("PC",)}

# M3, M4 and the copy: pairs of fingers around each drain, one pair of each
# device a row, in rotated orders, so the three share one centroid
MIRROR = ("m3", "m4", "cp")


def rotations(names: tuple[str, ...], rows: int) -> list[list[str]]:
    if rows % len(names):
        raise LayoutError(f"{rows} rows of pairs cannot share one centroid among {len(names)} devices")
    return [[names[(row + k) % len(names)] for k in range(len(names))] for row in range(rows)]


def centre_order(units: list[str], centre: str) -> list[str]:
    """The M2 units split evenly about M1."""
    if len(units) % 2:
        raise LayoutError(f"{len(units)} units of M2 cannot sit symmetrically about M1")
    half = len(units) // 2
    return units[:half] + [centre] + units[half:]


def interleaved_row(parts: dict[str, netlist.Instance], order: list[str]) -> Tile:
    """One row of the mirror's pairs with a dummy at each end."""
    first = parts[order[0]].device
    rail, gate = parts[order[0]].nets[2], parts[order[0]].nets[1]
    strips, gates = [rail, rail], [rail]
    for name in order:
        device = parts[name].device
        if (device.w / device.fingers, device.l) != (first.w / first.fingers, first.l):
            raise LayoutError(f"{name} does not share the fingers of {order[0]}")
        strips += [parts[name].nets[0], rail]
        gates += [gate, gate]
    strips.append(rail)
    gates.append(rail)
    return finger_tile(first.kind, first.w / first.fingers, first.l, strips, gates, gate_over=1)


def dummy_tile(device: Mosfet, rail: str) -> Tile:
    strips = [rail] * (device.fingers + 1)
    return finger_tile(device.kind, device.w / device.fingers, device.l, strips, [rail] * device.fingers)


def device_tile(part: netlist.Instance) -> Tile:
    drain, gate, source, _ = part.nets
    return mosfet_tile(part.device, drain, gate, source)


def mirror_rows(parts: dict[str, netlist.Instance], orders: list[list[str]] | None = None) -> list[Row]:
    pairs = parts[MIRROR[0]].device.fingers // 2
    orders = orders or rotations(MIRROR, pairs)
    return [Row(f"mirror_{k}", [interleaved_row(parts, order)], "VDD", "nsdm") for k, order in enumerate(orders)]


def framed(tile: Tile, like: Tile) -> Tile:
    """`tile` moved into the frame of `like`, its first gate where that of `like` is, so a dummy sits at the
    units' pitch."""
    dx = snap(channels(like.drawing)[0][0] - channels(tile.drawing)[0][0])
    if dx < 0:
        raise LayoutError("a dummy's gate lies right of its unit's")
    drawing = Drawing(tile.drawing.name)
    drawing.place(tile.drawing, dx, 0.0)
    drawing.width = like.drawing.width
    drawing.height = max(tile.drawing.height, like.drawing.height)
    terminals = [replace(t, x0=snap(t.x0 + dx), x1=snap(t.x1 + dx)) for t in tile.terminals]
    return Tile(drawing, terminals, tile.well)


def pair_row(parts: dict[str, netlist.Instance], k: int, order: list[str] | None = None) -> Row:
    """M1 and the K units of M2 in one row, M1 in the middle, a dummy at each end at the units' pitch, and the
    two cascodes and the PMOS cascode bias's M1 copy beyond the right dummy."""
    units = [f"m2_{index}" for index in range(1, k + 1)]
    order = order or centre_order(units, "m1")
    tiles = [device_tile(parts[name]) for name in order]
    dummy = framed(dummy_tile(parts["m1"].device, "VSS"), tiles[0])
    tiles = [dummy] + tiles + [dummy] + [device_tile(parts[name]) for name in ("m1c", "m2c", "bpn")]
    return Row("pair", tiles, "VSS")


def pack(name: str, tiles: list[Tile], rail: str, width: float, implant: str = "psdm") -> list[Row]:
    """Tiles in their order, as many to a row as fit in `width`."""
    rows, current = [], []
    for tile in tiles:
        trial = Row(name, current + [tile], rail, implant)
        if current and trial.width > width:
            rows.append(Row(f"{name}_{len(rows)}", current, rail, implant))
            current = [tile]
        else:
            current.append(tile)
    if current:
        rows.append(Row(f"{name}_{len(rows)}", current, rail, implant))
    return rows


def fill(name: str, tiles: list[Tile], rail: str, width: float, implant: str = "psdm") -> list[Row]:
    """Tiles packed first-fit into rows no wider than `width`: from the tallest, the widest and the largest,
    whichever order gives the lowest stack of rows."""
    orders = (lambda tile: (-tile.drawing.height, -tile.drawing.width),
              lambda tile: (-tile.drawing.width, -tile.drawing.height),
              lambda tile: (-tile.drawing.width * tile.drawing.height, -tile.drawing.height))
    best = None
    for order in orders:
        groups: list[list[Tile]] = []
        for tile in sorted(tiles, key=order):
            for group in groups:
                if Row(name, group + [tile], rail, implant).width <= width:
                    group.append(tile)
                    break
            else:
                groups.append([tile])
        rows = [Row(f"{name}_{index}", group, rail, implant) for index, group in enumerate(groups)]
        height = sum(row.height + ROW_GAP for row in rows)
        if best is None or height < best[0] - GRID / 2:
            best = (height, rows)
    return best[1]


def chain_tile(parts: dict[str, netlist.Instance], names: list[str]) -> Tile:
    """res_xhigh_po segments in series, between a dummy on each side."""
    first = parts[names[0]]
    top, bottom = first.nets[0], parts[names[-1]].nets[1]
    return xhigh_chain(first.device.w, first.device.l, len(names), top, bottom, "VSS")


def check_trim(tile: Tile, sized: Resistor) -> None:
    """The drawn pieces add up to the sized trim within one grid step."""
    length, count = drawn_trim(tile.drawing)
    if abs(length - sized.l) > GRID * (1 + 1e-6):
        raise LayoutError(f"{sized.name}: {count} drawn pieces make {length:g} um against the sized {sized.l:g} um")


def trim_group(parts: dict[str, netlist.Instance], tag: str, sized: Resistor) -> Tile:
    pieces = [parts[name] for name in numbered(parts, tag)]
    device = pieces[0].device
    tile = trim_tile(device.w, device.l, len(pieces), pieces[0].nets[0], pieces[-1].nets[1])
    check_trim(tile, sized)
    return tile


def numbered(parts: dict[str, netlist.Instance], tag: str) -> list[str]:
    names = [name for name in parts if name.startswith(f"{tag}_") and name[len(tag) + 1:].isdigit()]
    return sorted(names, key=lambda name: int(name[len(tag) + 1:]))


@dataclass
class Layout:
    """The substrate's and the n-well's rows from the bottom, how many tiles at the start of each row must
    keep clear of spines, and the line of each tile of the bypass rows."""

    substrate: list[Row]
    pmos: list[Row]
    clear: dict[str, int]
    stacked: dict[str, list[str]]


def bypass_tiles(core: BiasCore, parts: dict[str, netlist.Instance], rail: str) -> dict[str, list[Tile]]:
    """The MOS capacitors of each line bypassed to `rail`, each to carry a MIM unit in its channel."""
    found = {}
    for part in core.bypass:
        if part.rail != rail:
            continue
        if part.mos is None or part.mos_count != part.mim_count:
            raise LayoutError(f"the bypass of {part.line} has {part.mim_count} MIM units over "
                              f"{part.mos_count if part.mos else 0} MOS capacitors; each unit needs its own")
        tiles = []
        for name in numbered(parts, f"bm{part.line.lower()}"):
            line, net = parts[name].nets
            device = parts[name].device
            tiles.append(mosfet_tile(Mosfet(device.name, device.kind, device.w, device.l), net, line, net))
        found[part.line] = tiles
    return found


def bypass_rows(tiles: dict[str, list[Tile]], rail: str, room: float, implant: str) -> tuple[list[Row], dict]:
    """The capacitors of every line bypassed to `rail`, line after line, as many to a row as fit in `room`, and
    the line of each row's tiles."""
    flat = [(line, tile) for line, items in tiles.items() for tile in items]
    rows = pack(f"bypass_{rail}", [tile for _, tile in flat], rail, room, implant)
    lines, index = {}, 0
    for row in rows:
        lines[row.name] = [line for line, _ in flat[index:index + len(row.tiles)]]
        index += len(row.tiles)
    return rows, lines


def core_layout(core: BiasCore, room: float, stack_rooms: dict[str, float], mirror_orders: list[list[str]] | None = None,
                pair_order: list[str] | None = None) -> Layout:
    """The rows, packed into `room`, the capacitors under MIM into the room of their rail's bypass rows."""
    parts = {part.name: part for part in netlist.core_instances(core)}
    clear = {}

    # n-well, from the bottom: bypass of the PMOS lines, bias, cascodes, the mirror
    upper, stacked = bypass_rows(bypass_tiles(core, parts, "VDD"), "VDD", stack_rooms.get("VDD", room), "nsdm")
    pmos = [device_tile(parts[name]) for name in ("b1p", "b2p", "bnp", "bp", "lkp", "lko",
                                                  "b1pc", "b2pc", "bnpc", "m3c", "m4c", "cpc")]
    upper += fill("pmos", pmos, "VDD", room, "nsdm")
    mirror = mirror_rows(parts, mirror_orders)
    upper += mirror
    clear.update({row.name: 1 for row in mirror})

    # substrate, from the bottom: bypass of the NMOS lines, the pair, NMOS, resistors
    lower, lines = bypass_rows(bypass_tiles(core, parts, "VSS"), "VSS", stack_rooms.get("VSS", room), "psdm")
    stacked |= lines
    clear.update({name: len(row_lines) for name, row_lines in stacked.items()})
    pair = pair_row(parts, core.k, pair_order)
    clear[pair.name] = core.k + 3
    lower.append(pair)
    nmos = [device_tile(parts[name]) for name in ("bpc", "b1", "b2", *numbered(parts, "bn"), "snc", "sn",
                                                  "i1", "i2", "i3", "i4")]
    leaker = parts["lk"]
    nmos.append(native_tile(leaker.device.w, leaker.device.l, leaker.nets[0], leaker.nets[1], leaker.nets[2]))
    chains = [chain_tile(parts, ["R_1"] if core.segments == 1 else numbered(parts, "R")),
              chain_tile(parts, ["C_1"] if core.segments == 1 else numbered(parts, "C")),
              chain_tile(parts, ["rb1"]), chain_tile(parts, ["rb2"]), chain_tile(parts, ["rbn"]),
              chain_tile(parts, ["rp"]), chain_tile(parts, numbered(parts, "RL"))]
    trims = [trim_group(parts, tag, sized) for tag, sized in
             (("Rt", core.trim), ("Ct", core.trim), ("rb1t", core.rb_trim), ("rb2t", core.rb_trim),
              ("rbnt", core.rn_trim), ("rpt", core.rp_trim))]
    lower += fill("nmos", nmos + chains + trims, "VSS", room)
    return Layout(lower, upper, clear, stacked)


def references(core: BiasCore) -> dict[str, str]:
    """The rail each net follows: a bypassed line its bypass's rail, else that of the transistors whose gate,
    or else whose source, it is, else VSS."""
    gates, sources, others = {}, {}, {}
    for part in netlist.core_instances(core):
        others.update(dict.fromkeys(part.nets, "VSS"))
        if isinstance(part.device, Mosfet):
            rail = "VDD" if part.device.kind.startswith("pfet") else "VSS"
            gates.setdefault(part.nets[1], rail)
            sources.setdefault(part.nets[2], rail)
    found = others | sources | gates | {part.line: part.rail for part in core.bypass}
    found.update(VDD="VDD", VSS="VSS")
    return found


def spine_nets(rows: list[Row]) -> list[str]:
    """Nets that leave their row: in more than one row, or a port."""
    seen = defaultdict(set)
    for index, row in enumerate(rows):
        for column in row.columns():
            seen[column.net].add(index)
    nets = [net for net in seen if len(seen[net]) > 1 and net not in PORTS]
    return list(PORTS) + sorted(nets)


def spine_order(rows: list[Row], refs: dict[str, str]) -> tuple[list[str], list[str]]:
    """The left spines and the right spines, each from the outer edge inward.

    The sensitive lines and their shields come first; of the rest, those that
    reach lowest stand nearest the outer edge on the left, where the low rows
    are, and those that reach highest on the right, beside the mirror.
    """
    rows_of = defaultdict(list)
    for index, row in enumerate(rows):
        for net in row.track_y():
            rows_of[net].append(index)
    nets = spine_nets(rows)
    left = [key for key in LEFT_OUTER if key.split(":")[0] in nets or key in SHIELDED]
    right = [key for key in RIGHT_OUTER if key.split(":")[0] in nets or key in SHIELDED]
    rest = [net for net in nets if net not in left + right]
    left += sorted((net for net in rest if refs.get(net, "VSS") == "VSS"),
                   key=lambda net: (-1 if net in PORTS else min(rows_of.get(net, [-1])), net))
    right += sorted((net for net in rest if refs.get(net, "VSS") == "VDD"),
                    key=lambda net: (-max(rows_of.get(net, [len(rows)])), net))
    return left, right


@dataclass
class Plan:
    layout: Layout
    placed: list[Placed]
    width: float
    x_left: float
    spines: dict[str, float]
    extents: dict[str, tuple[float, float]]
    well_y0: float
    ntap_y0: float
    top: float


def place(rows: list[Row], x: float, y: float) -> tuple[list[Placed], float]:
    placed = []
    for row in rows:
        placed.append(Placed(row, x, y))
        y = snap(y + row.height + ROW_GAP)
    return placed, snap(y - ROW_GAP)


def spine_extents(placed: list[Placed], order: list[str]) -> dict[str, tuple[float, float]]:
    """Each spine's lowest and highest point: its tracks, its rail's tap strips, and the bottom edge for a port."""
    reach: dict[str, list[float]] = defaultdict(list)
    for item in placed:
        for net, local in item.row.track_y().items():
            reach[net].append(snap(item.y + local))
        reach[item.row.rail].append(item.strip_y)
    for port in PORTS:
        reach[port].append(0.0)
    found = {}
    for key in order:
        if key in SHIELDED:
            guarded = [value for net in SHIELDED[key] for value in reach.get(net, [])]
            if not guarded:
                raise LayoutError(f"{key} guards {', '.join(SHIELDED[key])}, which have no tracks")
            found[key] = (min(guarded), max(guarded))
        elif key in reach:
            found[key] = (min(reach[key]), max(reach[key]))
        else:
            raise LayoutError(f"net {key} has a spine but no track")
    return found


def crossing(extents: dict[str, tuple[float, float]], keys: list[str], y0: float, y1: float) -> list[str]:
    return [key for key in keys if extents[key][0] - SPINE / 2 < y1 and extents[key][1] + SPINE / 2 > y0]


def clear_room(plan: Plan, left: list[str], right: list[str], item: Placed) -> tuple[float, float]:
    """The x span of a row that no spine passing its band covers, with the gap its tiles keep."""
    row = item.row
    gap = PLATE_GAP if row.name in plan.layout.stacked else CLEAR_GAP
    margin = PLATE_GAP if row.name in plan.layout.stacked else 0.0
    y0, y1 = item.y - margin, item.y + row.height + margin
    lefts = [plan.spines[key] + SPINE / 2 + gap for key in crossing(plan.extents, left, y0, y1)]
    rights = [plan.spines[key] - SPINE / 2 - gap for key in crossing(plan.extents, right, y0, y1)]
    return snap(max(lefts, default=plan.x_left)), snap(min(rights, default=plan.x_left + plan.width))


def plan_core(core: BiasCore, mirror_orders: list[list[str]] | None = None,
              pair_order: list[str] | None = None) -> Plan:
    """Rows, spines and the rows' width, widened until every row's clear tiles fit between the spines that pass
    it."""
    refs = references(core)
    edge = IMPLANT_ENCLOSE
    inner = snap(edge + RING)
    x_left = snap(inner + WELL_SPACE + NWELL_ENCLOSE + RING + RING_SPACE)
    width = FIRST_WIDTH
    stack_rooms: dict[str, float] = {}
    for _ in range(WIDTH_ROUNDS):
        layout = core_layout(core, width, stack_rooms, mirror_orders, pair_order)
        rows = layout.substrate + layout.pmos
        for row in rows:
            row.references = refs
        left, right = spine_order(rows, refs)
        natural = max(row.width for row in rows if row.name not in layout.clear)
        width = snap(max(width, natural, (len(left) + len(right)) * SPINE_PITCH))

        # vertical: substrate rows, then the n-well and its n-tap ring, then its rows
        placed, top = place(layout.substrate, x_left, snap(inner + RING_SPACE))
        well_y0 = snap(top + WELL_ABOVE_ROWS)
        ntap_y0 = snap(well_y0 + NWELL_ENCLOSE + RING)
        upper, top = place(layout.pmos, x_left, snap(ntap_y0 + RING_SPACE))
        placed += upper
        extents = spine_extents(placed, left + right)
        spines = {key: snap(x_left + (k + 0.5) * SPINE_PITCH) for k, key in enumerate(left)}
        spines |= {key: snap(x_left + width - (k + 0.5) * SPINE_PITCH) for k, key in enumerate(right)}
        plan = Plan(layout, placed, width, x_left, spines, extents, well_y0, ntap_y0, top)

        # the width that every clear row needs, its clear tiles between the spines that pass it and the
        # whole row inside the width; bypass rows are packed again into their room first
        needed, repacked = width, False
        for item in placed:
            count = layout.clear.get(item.row.name)
            if not count:
                continue
            x0, x1 = clear_room(plan, left, right, item)
            item.row.offset = 0.0
            starts = item.row.positions()
            span = snap(starts[count - 1] + item.row.tiles[count - 1].drawing.width)
            fits = span <= x1 - x0 + GRID / 2
            if not fits and item.row.name in layout.stacked and count > 1 \
                    and stack_rooms.get(item.row.rail) != snap(x1 - x0):
                stack_rooms[item.row.rail] = snap(x1 - x0)
                repacked = True
                continue
            needed = max(needed, snap(x0 - x_left + item.row.width))
            if not fits:
                needed = max(needed, snap(width + span - (x1 - x0)))
        if needed > width + GRID / 2:
            width = needed
        elif not repacked:
            for item in placed:
                if item.row.name in layout.clear:
                    item.row.offset = snap(clear_room(plan, left, right, item)[0] - x_left)
            return plan
    raise LayoutError(f"the core's rows found no width in {WIDTH_ROUNDS} rounds (last {width:g} um)")


def draw_bias_core(core: BiasCore, mirror_orders: list[list[str]] | None = None,
                   pair_order: list[str] | None = None) -> Drawing:
    plan = plan_core(core, mirror_orders, pair_order)
    layout, placed, spines, extents = plan.layout, plan.placed, plan.spines, plan.extents
    drawing = Drawing("bias_core")

    # outline: p-tap ring, rows, n-well with its n-tap ring, rows
    edge = IMPLANT_ENCLOSE
    inner = snap(edge + RING)
    x_left, x_right = plan.x_left, snap(plan.x_left + plan.width)
    ntap = (snap(x_left - RING_SPACE), plan.ntap_y0, snap(x_right + RING_SPACE), snap(plan.top + RING_SPACE))
    guard_ring(drawing, *ntap, "VDD", implant="nsdm")
    well = (snap(ntap[0] - RING - NWELL_ENCLOSE), plan.well_y0, snap(ntap[2] + RING + NWELL_ENCLOSE),
            snap(ntap[3] + RING + NWELL_ENCLOSE))
    drawing.add("nwell", *well, "VDD")
    ptap = (inner, inner, snap(well[2] + WELL_SPACE), snap(well[3] + WELL_SPACE))
    guard_ring(drawing, *ptap, "VSS")
    drawing.width = snap(ptap[2] + RING + edge)
    drawing.height = snap(ptap[3] + RING + edge)

    # every tap strip runs into its ring on both sides
    for item in placed:
        ring = ntap if item.row.rail == "VDD" else ptap
        item.strip = (ring[0], ring[2])
    reached = draw_rows(drawing, placed, {key: x for key, x in spines.items() if key in extents and ":" not in key})

    # rail spines and shields onto their tap strips
    for key, x in spines.items():
        net = key.split(":")[0]
        if net not in RAILS:
            continue
        low, high = extents[key]
        for item in placed:
            if item.row.rail == net and low - GRID <= item.strip_y <= high + GRID:
                stack_on(drawing, x, item.strip_y, net)
                reached.setdefault(key, []).append(item.strip_y)
        if not reached.get(key):
            raise LayoutError(f"the spine {key} meets no tap strip of {net}")

    # MIM units in the MOS capacitors' channels, each row's plate down to its tap strip and joined to the plate
    # of the row below; each line's sheet runs to its spine across the row's middle where no other line's
    # sheet is in the way, else in a lane over the sheets
    plates: dict[str, Rect] = {}
    for item in placed:
        if item.row.name not in layout.stacked:
            continue
        rail = item.row.rail
        groups: dict[str, list[Box]] = {}
        for line, tx, tile in zip(layout.stacked[item.row.name], item.row.positions(), item.row.tiles):
            for x0, y0, x1, y1 in channels(tile.drawing):
                dx, dy = item.x + tx, item.y + item.row.band_y0
                groups.setdefault(line, []).append((snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))
        stacks = {}
        for line, places in groups.items():
            part = next(part for part in core.bypass if part.line == line)
            stacks[line] = stacked_mim(places, part.mim.w, part.mim.l, line, rail)
            drawing.place(stacks[line].drawing, 0.0, 0.0)
        everything = [stack.bottom_plate for stack in stacks.values()]
        plate = drawing.add("met3", min(rect.x0 for rect in everything), item.strip_y - SPINE / 2,
                            max(rect.x1 for rect in everything), max(rect.y1 for rect in everything), rail)
        below = plates.get(rail)
        if below is not None and item.strip_y - SPINE / 2 - below.y1 < PLATE_GAP:
            drawing.add("met3", max(plate.x0, below.x0), below.y1 - GRID, min(plate.x1, below.x1), plate.y0, rail)
        plates[rail] = plate
        for places in groups.values():
            for x0, _, x1, _ in places:
                stack_on(drawing, snap((x0 + x1) / 2), item.strip_y, rail)

        sheets = {line: stack.sheet for line, stack in stacks.items()}
        lane = snap(max(sheet.y1 for sheet in sheets.values()) + MET4_SPACE + MIM_LANE / 2)
        for line, sheet in sheets.items():
            spine = spines[line]
            far = sheet.x1 if spine > sheet.x1 else sheet.x0
            low, high = min(far, spine), max(far, spine)
            blocked = any(other.x0 < high and other.x1 > low for name, other in sheets.items() if name != line)
            if blocked:
                if lane + MIM_LANE / 2 > item.y + item.row.height + ROW_GAP:
                    raise LayoutError(f"row {item.row.name}: no room for a lane from the MIM of {line} to its spine")
                strap_y, width = lane, MIM_LANE
                drawing.add("met4", sheet.x0, sheet.y1 - GRID, sheet.x0 + MIM_STRAP, lane + MIM_LANE / 2, line)
                far = sheet.x0
                lane = snap(lane + MIM_LANE + MET4_SPACE)
            else:
                strap_y, width = snap((sheet.y0 + sheet.y1) / 2), MIM_STRAP
            drawing.add("met4", min(far, spine - SPINE / 2 - MET4_ENCLOSE_VIA3), strap_y - width / 2,
                        max(far, spine + SPINE / 2 + MET4_ENCLOSE_VIA3), strap_y + width / 2, line)
            drawing.add("via3", spine - VIA3 / 2, strap_y - VIA3 / 2, spine + VIA3 / 2, strap_y + VIA3 / 2, line)
            reached.setdefault(line, []).append(strap_y)

    # spines, the ports down to the bottom edge
    pins = {}
    for key, x in spines.items():
        net = key.split(":")[0]
        heights = reached.get(key, [])
        if key not in PORTS and key not in SHIELDED and len(heights) < 2:
            raise LayoutError(f"net {key} reaches its spine only {len(heights)} times")
        low, high = extents[key]
        y0 = min([low, *heights]) - SPINE / 2
        if key in PORTS:
            y0 = PIN_HEIGHT if key in PIN_STEP else 0.0
            pins[net] = x
        y1 = max([high, *heights]) + SPINE / 2
        drawing.add("met3", x - SPINE / 2, y0, x + SPINE / 2, y1, net)

    # pins, a moved one once every met3 shape is drawn
    for net, x in pins.items():
        if net in PIN_STEP:
            x = step_pin(drawing, net, x, PIN_STEP[net])
        drawing.pin(net, "met3", x - SPINE / 2, 0.0, x + SPINE / 2, PIN_HEIGHT,
                    "POWER" if net == "VDD" else "GROUND" if net == "VSS" else "SIGNAL")

    check_matched(drawing, core, layout, placed)
    return drawing


def step_pin(drawing: Drawing, net: str, x: float, step: float) -> float:
    """Moves a port's pin along the bottom edge by `step`, under the rows; returns its new centre."""
    moved = snap(x + step)
    jog = (min(x, moved) - SPINE / 2, PIN_HEIGHT, max(x, moved) + SPINE / 2, PIN_HEIGHT + SPINE)
    clear = (jog[0] - MET3_SPACE, 0.0, jog[2] + MET3_SPACE, jog[3] + MET3_SPACE)
    for rect in drawing.rects:
        if rect.layer == "met3" and rect.net != net and rect.x0 < clear[2] and rect.x1 > clear[0] and rect.y0 < clear[3]:
            raise LayoutError(f"no room under the rows to move the pin of {net} beside {rect.net}")
    drawing.add("met3", *jog, net)
    drawing.add("met3", moved - SPINE / 2, 0.0, moved + SPINE / 2, jog[3], net)
    return moved


def unit_boxes(item: Placed, count: int) -> list[Box]:
    row = item.row
    y0 = item.y + row.band_y0
    return [(item.x + x, y0, item.x + x + tile.drawing.width, y0 + tile.drawing.height)
            for x, tile in zip(row.positions()[:count], row.tiles[:count])]


def check_matched(drawing: Drawing, core: BiasCore, layout: Layout, placed: list[Placed]) -> None:
    """The pair and the mirror: one centroid each, dummies at the units' pitch, and covers alike."""
    parts = {part.name: part for part in netlist.core_instances(core)}
    pair = next(item for item in placed if item.row.name == "pair")
    boxes = unit_boxes(pair, layout.clear["pair"])
    fingers = parts["m1"].device.fingers
    gates = [gate for box in boxes for gate in gate_areas(drawing, box)]
    if len(gates) != len(boxes) * fingers:
        raise LayoutError(f"the pair row holds {len(gates)} gates, not {len(boxes)} units of {fingers}")
    check_pitch("the M1 and M2 row", [gate[0] for gate in gates[::fingers]])
    check_covered_alike(drawing, "the M1 and M2 row", gates[fingers:-fingers])
    region = (boxes[0][0], boxes[0][1], boxes[-1][2], max(box[3] for box in boxes))
    drawing.regions["pair"] = region
    check_centroids(centroids(drawing, tuple(parts[name].nets[0] for name in ("m1", "m2_1")), region))

    mirror = [item for item in placed if item.row.name.startswith("mirror")]
    live = []
    for item in mirror:
        (box,) = unit_boxes(item, 1)
        gates = gate_areas(drawing, box)
        check_pitch(f"the mirror's row {item.row.name}", [gate[0] for gate in gates])
        live += gates[1:-1]
    check_covered_alike(drawing, "the mirror's fingers", live)
    boxes = [unit_boxes(item, 1)[0] for item in mirror]
    region = (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes),
              max(box[3] for box in boxes))
    drawing.regions["mirror"] = region
    check_centroids(centroids(drawing, tuple(parts[name].nets[0] for name in MIRROR), region))
