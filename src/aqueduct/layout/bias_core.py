"""The reference core's drawing: rows of the sized devices in one p-tap ring, the PMOS in one n-well."""
from __future__ import annotations

from collections import defaultdict

from ..blocks import BiasCore
from ..devices import MimCapacitor, Mosfet, Resistor
from .. import netlist
from .contacts import NWELL_ENCLOSE, RING, guard_ring
from .passives import (
    CAPM_SPACE, CAPM_TO_MET3, MET3_ENCLOSE_CAPM, MET4_ENCLOSE_VIA3, VIA3, drawn_trim, mim_array, trim_tile, xhigh_chain,
)
from .primitives import GRID, IMPLANT_ENCLOSE, TILE_GAP, Drawing, LayoutError, Tile, snap
from .rows import ROW_GAP, SPINE, SPINE_PITCH, Placed, Row, draw_rows, stack_on
from .transistors import finger_tile, mosfet_tile, native_tile

RING_SPACE = 1.0        # tiles to the p-tap ring and the n-well's edge
WELL_SPACE = 1.5        # n-well to the NMOS rows
PORTS = ("VDD", "VSS", "IREF", "NCAS")
RAILS = ("VSS", "VDD")
PIN_HEIGHT = 0.5
MIM_PLATE_EXTENSION = 2.0   # bottom plate beyond the units, where its rail's stub runs
MIM_STUB = 0.25
MIM_LANDING = 0.75
MIM_SPACE = 1.5
MIM_STRAP = 1.0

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


def pair_row(parts: dict[str, netlist.Instance], k: int, order: list[str] | None = None) -> Row:
    """M1 and the K units of M2 in one row, M1 in the middle, a dummy at each end."""
    units = [f"m2_{index}" for index in range(1, k + 1)]
    order = order or centre_order(units, "m1")
    dummy = dummy_tile(parts["m1"].device, "VSS")
    tiles = [dummy] + [device_tile(parts[name]) for name in order] + [dummy]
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


def core_rows(core: BiasCore, mirror_orders: list[list[str]] | None = None,
              pair_order: list[str] | None = None) -> tuple[list[Row], list[Row], float]:
    """The substrate's rows from the bottom, the n-well's rows from the bottom, and the rows' width."""
    parts = {part.name: part for part in netlist.core_instances(core)}
    pmos_top = mirror_rows(parts, mirror_orders)
    width = max(row.width for row in pmos_top)

    pmos = [Row("bias_p", [device_tile(parts[name]) for name in ("b1p", "b2p", "bnp", "bp", "lkp", "lko")], "VDD",
                "nsdm"),
            Row("cascode_b", [device_tile(parts[name]) for name in ("b1pc", "b2pc", "bnpc")], "VDD", "nsdm"),
            Row("cascode_a", [device_tile(parts[name]) for name in ("m3c", "m4c", "cpc")], "VDD", "nsdm"),
            *pmos_top]
    width = max(width, *(row.width for row in pmos))

    # substrate: bypass, NMOS, res_xhigh_po, trims
    pair = pair_row(parts, core.k, pair_order)
    width = max(width, pair.width)
    caps = []
    for part in core.bypass:
        tag = part.line.lower()
        for name in numbered(parts, f"bm{tag}"):
            line, rail = parts[name].nets
            device = parts[name].device
            caps.append(mosfet_tile(Mosfet(device.name, device.kind, device.w, device.l), rail, line, rail))
    cascodes = Row("ncascode", [device_tile(parts[name]) for name in ("m1c", "m2c")], "VSS")
    nmos = [device_tile(parts[name]) for name in ("bpn", "bpc", "b1", "b2", *numbered(parts, "bn"), "snc", "sn",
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
    resistors = sorted(chains + trims, key=lambda tile: -tile.drawing.height)
    # rows at least two trims wide, so that the trims pair up
    widest = sorted((tile.drawing.width for tile in trims), reverse=True)
    width = max(width, snap(widest[0] + widest[1] + TILE_GAP))
    substrate = pack("bypass", caps, "VSS", width) + [pair, cascodes] + pack("nmos", nmos, "VSS", width)
    substrate += pack("resistor", resistors, "VSS", width)
    return substrate, pmos, width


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


def mim_blocks(count: int, room: float, unit: MimCapacitor) -> list[tuple[int, int]]:
    """Columns and rows of each MIM array: full rows as wide as `room` allows, then the rest in one row."""
    pitch = unit.w + CAPM_SPACE
    columns = int((room - 2 * MET3_ENCLOSE_CAPM - CAPM_TO_MET3 - MIM_LANDING + CAPM_SPACE) // pitch)
    if columns < 1:
        raise LayoutError(f"a MIM unit of {unit.w:g} um does not fit in {room:g} um")
    blocks = [(columns, count // columns)] if count >= columns else []
    if count % columns:
        blocks.append((count % columns, 1))
    return blocks


def place(rows: list[Row], x: float, y: float) -> tuple[list[Placed], float]:
    placed = []
    for row in rows:
        placed.append(Placed(row, x, y))
        y = snap(y + row.height + ROW_GAP)
    return placed, snap(y - ROW_GAP)


def draw_bias_core(core: BiasCore, mirror_orders: list[list[str]] | None = None,
                   pair_order: list[str] | None = None) -> Drawing:
    substrate, pmos, width = core_rows(core, mirror_orders, pair_order)
    rows = substrate + pmos
    refs = references(core)
    for row in rows:
        row.references = refs
    nets = spine_nets(rows)
    drawing = Drawing("bias_core")

    # outline: p-tap ring, rows, n-well with its n-tap ring, rows
    edge = IMPLANT_ENCLOSE
    inner = snap(edge + RING)
    well_margin = snap(WELL_SPACE + NWELL_ENCLOSE + RING + RING_SPACE)
    x_left = snap(inner + well_margin)
    y = snap(inner + RING_SPACE)
    placed, top = place(substrate, x_left, y)
    well_y0 = snap(top + WELL_SPACE)
    ntap_inner_y0 = snap(well_y0 + NWELL_ENCLOSE + RING)
    upper, top = place(pmos, x_left, snap(ntap_inner_y0 + RING_SPACE))
    placed += upper
    x_right = snap(x_left + width)
    ntap = (snap(x_left - RING_SPACE), ntap_inner_y0, snap(x_right + RING_SPACE), snap(top + RING_SPACE))
    guard_ring(drawing, *ntap, "VDD", implant="nsdm")
    well = (snap(ntap[0] - RING - NWELL_ENCLOSE), well_y0, snap(ntap[2] + RING + NWELL_ENCLOSE),
            snap(ntap[3] + RING + NWELL_ENCLOSE))
    drawing.add("nwell", *well, "VDD")
    ptap = (inner, inner, snap(well[2] + WELL_SPACE), snap(well[3] + WELL_SPACE))
    guard_ring(drawing, *ptap, "VSS")
    drawing.width = snap(ptap[2] + RING + edge)
    drawing.height = snap(ptap[3] + RING + edge)

    # spines at the right of the rows, the nets that follow VSS left of the two rails' spines and those
    # that follow VDD right of them, so that the rails stand between the two groups
    follows = [refs.get(net, "VSS") for net in nets]
    order = ([net for net, rail in zip(nets, follows) if rail == "VSS" and net not in RAILS] + list(RAILS)
             + [net for net, rail in zip(nets, follows) if rail == "VDD" and net not in RAILS])
    x_spines = snap(x_right - len(order) * SPINE_PITCH)
    spines = {net: snap(x_spines + (k + 0.5) * SPINE_PITCH) for k, net in enumerate(order)}
    reached = draw_rows(drawing, placed, spines, x_right - x_left)

    # bypass: MIM arrays over the rows of their rail, each bottom plate down to a tap strip of that rail,
    # each top plate on met4 across the spines to its line's spine
    regions = {"VSS": [item for item in placed if item.row in substrate],
               "VDD": [item for item in placed if item.row in pmos]}
    cursor = {rail: items[0].y + items[0].row.band_y0 for rail, items in regions.items()}
    room = x_spines - x_left - MIM_PLATE_EXTENSION
    stubs: dict[str, list[float]] = {}
    for part in core.bypass:
        for columns, grid_rows in mim_blocks(part.mim_count, room, part.mim):
            mim = mim_array(part.mim.w, part.mim.l, columns, grid_rows, part.line, part.rail)
            mx, my = snap(x_left + MIM_PLATE_EXTENSION), snap(cursor[part.rail])
            top_row = regions[part.rail][-1]
            if my + mim.drawing.height > top_row.y + top_row.row.height:
                raise LayoutError(f"the MIM of {part.line} does not fit over the {part.rail} rows")
            drawing.place(mim.drawing, mx, my)
            cursor[part.rail] = snap(my + mim.drawing.height + MIM_SPACE)
            plate = mim.bottom_plate
            drawing.add("met3", x_left, my + plate.y0, mx + plate.x0 + MET3_ENCLOSE_CAPM, my + plate.y1, part.rail)
            # one met3 stub down the plates' left margins joins each rail's plates to its nearest tap strip
            middle = my + (plate.y0 + plate.y1) / 2
            strip = snap(min((item.y + RING / 2 for item in regions[part.rail]), key=lambda y: abs(y - middle)))
            stack_on(drawing, snap(x_left + MIM_STUB), strip, part.rail)
            stubs.setdefault(part.rail, []).extend([strip - MIM_STUB, strip + MIM_STUB, my + plate.y0, my + plate.y1])
            sheet = next(rect for rect in mim.drawing.rects if rect.layer == "met4")
            strap_y = snap(my + sheet.y0 + MIM_STRAP / 2)
            spine = spines[part.line]
            drawing.add("met4", mx + sheet.x1 - MIM_STRAP, strap_y - MIM_STRAP / 2, spine + SPINE / 2 + MET4_ENCLOSE_VIA3,
                        strap_y + MIM_STRAP / 2, part.line)
            drawing.add("via3", spine - VIA3 / 2, strap_y - VIA3 / 2, spine + VIA3 / 2, strap_y + VIA3 / 2, part.line)
            reached.setdefault(part.line, []).append(strap_y)
    for rail, heights in stubs.items():
        drawing.add("met3", x_left, min(heights), x_left + 2 * MIM_STUB, max(heights), rail)

    # rings to their rails
    for net, ring in (("VSS", ptap), ("VDD", ntap)):
        y_ring = snap(ring[3] + RING / 2)
        stack_on(drawing, spines[net], y_ring, net)
        reached.setdefault(net, []).append(y_ring)

    # spines, the ports up to the top edge
    for net, x in spines.items():
        heights = reached.get(net, [])
        if net not in PORTS and len(heights) < 2:
            raise LayoutError(f"net {net} reaches its spine only {len(heights)} times")
        y0 = min(heights) - SPINE / 2
        y1 = drawing.height if net in PORTS else max(heights) + SPINE / 2
        drawing.add("met3", x - SPINE / 2, y0, x + SPINE / 2, y1, net)
        if net in PORTS:
            drawing.pin(net, "met3", x - SPINE / 2, drawing.height - PIN_HEIGHT, x + SPINE / 2, drawing.height,
                        "POWER" if net == "VDD" else "GROUND" if net == "VSS" else "SIGNAL")

    # the matched groups, measured on what was drawn
    parts = {part.name: part for part in netlist.core_instances(core)}
    for prefix, names in (("pair", ("m1", "m2_1")), ("mirror", MIRROR)):
        rows_here = [item for item in placed if item.row.name.startswith(prefix)]
        box = (min(item.x for item in rows_here), min(item.y for item in rows_here),
               max(item.x + item.row.width for item in rows_here), max(item.y + item.row.height for item in rows_here))
        drawing.regions[prefix] = box
        check_centroids(centroids(drawing, tuple(parts[name].nets[0] for name in names), box))
    return drawing


def centroids(drawing: Drawing, nets: tuple[str, ...], box: tuple[float, float, float, float]) -> dict[str, tuple[float, float]]:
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
