import math
import os
import shutil
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import benches, netlist, spice, tables
from .blocks import BiasCore, BiasTree, MirrorArray
from .devices import Mosfet, Resistor
from .pdk import Kit, KitError, resistor_ohms
from .sizing import HEADROOM_V, SizingError, size_mirror_array, worst

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"
XHIGH = "res_xhigh_po"
TRIM = "res_generic_nd"

WINDOW_UA = (0.6, 1.6)
VDD_LOW = 1.08
VDD_HIGH = 1.32
NOMINAL = ("tt", 27.0)
TEMPS = (-40.0, 85.0)
PROCESSES = ("ss", "ff", "sf", "fs")
HEADROOM_CORNERS = tuple((process, temp) for process in PROCESSES for temp in TEMPS)
RESISTOR_SECTIONS = ("hh", "ll")
KELVIN = 273.15

# common-current sigma target; the window leaves about 3 % once the card's TC
# and the resistor corners are in
SIGMA_TARGET_PCT = 3.0
K_CHOICES = (4, 6, 8, 10, 12)
IR_MAX_V = 0.06
NMOS_L = 4.0
CASCODE_L = 1.0
PMOS_LENGTHS = (1.0, 2.0, 4.0, 8.0, 16.0)
GRID = 0.01

# the trim's mismatch is not modelled by the kit and its junction grows with
# its length, so it carries at most 0.6 of R
TRIM_FRACTION_MAX = 0.6
TRIM_FRACTION_STEP = 0.05
SEGMENT_W = 1.41
TRIM_W = 1.0
BIAS_RES_W = 0.69
BIAS_TRIM_W = 0.42
SHORT_MARGIN = 0.03

# bias diodes are narrower than the devices they bias, which keeps the main
# devices out of deep triode at low current and so removes a second, starved
# operating point of the loop
NBIAS_RATIO = 5
PDIODE_RATIO = 4
PBIAS_SCALE = 4

# start-up leaker: the native device with its gate on VSS sinks its current
# through about 1 Mohm, so VGS = -I R keeps its mirrored current between about
# 30 nA (fs, -40 C) and 0.23 uA (85 C). With its gate tied to its own source
# on the sense node its body effect choked it off at 0.2 to 0.3 V at the cold
# slow corners.
LEAKER = (4.2, 0.9)
LEAK_OHMS = 1.0e6
LEAK_SEGMENTS = 4
LEAK_RES_W = 0.35
LEAK_MIRROR = (2.0, 1.0)
LEAK_PLAUSIBLE_A = 1e-5
SENSE_MARGIN = 2.0
SENSE_L = 1.0
SENSE_CASCODE_L = 0.5
INJECTOR = (0.42, 1.0)
SENSE_OFF_V = 0.1
PLAUSIBLE_UA = (0.2, 5.0)
PLAUSIBLE_V = 2.0
RUNNING_NODES_V = {"ng": 0.55, "nc1": 0.75, "nc2": 0.8, "d1": 0.12, "d2": 0.17, "s2": 0.05, "sn": 0.0}

# knobs of the headroom search and their finite-difference steps: the three
# bias drops (V at the nominal current), the widths of the PMOS mirror and of
# both cascodes (log of their scale) and the array cascode's length (um)
DROP_KNOBS = ("rb", "rp", "rn")
KNOBS = DROP_KNOBS + ("pmos", "pcas", "ncas", "casc")
KNOB_STEPS = {
    "rb": 0.02, "rp": 0.02, "rn": 0.02,
    "pmos": math.log(1.15), "pcas": math.log(1.3), "ncas": math.log(1.3), "casc": -0.05,
}
KNOB_BOUNDS = {
    "rb": (0.03, 0.30), "rp": (0.03, 0.30), "rn": (0.08, 0.40),
    "pmos": (math.log(0.4), math.log(1.4)), "pcas": (0.0, math.log(6.0)), "ncas": (0.0, math.log(4.0)),
    "casc": (0.5, 0.6),
}
SEARCH_MODES = ("s", "sx", "kx")
COPY_CASCODE_RATIO = 2
START_DROPS_V = {"rb": 0.12, "rp": 0.12, "rn": 0.28}
SEARCH_ROUNDS = 6
SEARCH_SPARE_V = 0.005
TRUST_STEPS = 2
BINDING_SHOWN = 8
CALIBRATION_SCALES = (0.8, 0.9, 1.0, 1.1, 1.2)


def _round(value: float) -> float:
    return round(round(value / GRID) * GRID, 2)


# pure parts

def segment_cap(i85_max_ua: float, trim_fraction: float, limit_ua: float = WINDOW_UA[1], margin: float = SHORT_MARGIN) -> int:
    """Most active segments for which one shorted segment lifts the worst 85 C current past the limit.

    A shorted segment takes (1 - x) / N out of R, and the current rises as 1 / R.
    Returns 0 when even a single segment is not enough.
    """
    if not (i85_max_ua > 0 and 0 <= trim_fraction < 1):
        raise ValueError(f"bad segment-cap inputs: {i85_max_ua} uA, x {trim_fraction}")
    needed = 1.0 - i85_max_ua / (limit_ua * (1.0 + margin))
    if needed <= 0:
        return 10**6
    return int(math.floor((1.0 - trim_fraction) / needed + 1e-12))


def rss(parts: dict[str, float]) -> float:
    if not parts:
        raise ValueError("no parts to add")
    return math.sqrt(sum(value**2 for value in parts.values()))


def sigma_parts(
    *,
    a_n: float,
    a_p: float,
    nmos_area: float,
    k: int,
    pmos_area: float,
    copy_area: float,
    ir_eff: float,
    gm_id_n: float,
    gm_id_p: float,
    resistor_pct: float,
    unit_pct: float,
) -> dict[str, float]:
    """Common-current sigma of the array's input, in %, from each source.

    A gate offset dV between M1 and M2 moves the current by dV / IR_eff, where
    IR_eff = IR + 1/(gm/ID)_2 - 1/(gm/ID)_1; a PMOS mirror error e moves it by
    e / ((gm/ID)_1 IR_eff), which is e / ln K in weak inversion; the PMOS copy
    passes its own error straight on.
    """
    nmos_offset = a_n * math.sqrt(1.0 / nmos_area + 1.0 / (k * nmos_area))
    pmos_error = gm_id_p * a_p * math.sqrt(2.0 / pmos_area)
    copy_error = gm_id_p * a_p * math.sqrt(1.0 / copy_area + 1.0 / pmos_area)
    return {
        "nmos_pair": 100.0 * nmos_offset / ir_eff,
        "pmos_mirror": 100.0 * pmos_error / (gm_id_n * ir_eff),
        "pmos_copy": 100.0 * copy_error,
        "resistor": resistor_pct,
        "array_reference": unit_pct,
    }


def sigma_bound_pct(extremes: dict[float, tuple[float, float]], window: tuple[float, float] = WINDOW_UA) -> tuple[float, float]:
    """Largest common-current sigma that keeps 3 sigma inside the window, and its temperature.

    `extremes` maps a temperature to the least and greatest nominal current there.
    """
    if not extremes:
        raise ValueError("no currents to bound")
    bounds = {}
    for temp, (least, greatest) in extremes.items():
        if not 0 < least <= greatest:
            raise ValueError(f"currents at {temp} C are not ordered positive values: {least}, {greatest}")
        bounds[temp] = 100.0 * min(1.0 - window[0] / least, window[1] / greatest - 1.0) / 3.0
    temp, bound = worst(bounds, "min")
    return bound, temp


def card_spread(trim_fraction: float, xhigh_tc: dict[float, float], trim_tc: dict[float, float], corners: dict[str, tuple[float, float]]) -> float:
    """Window spread of a PTAT current over temperature and resistor corners.

    `xhigh_tc` and `trim_tc` give each resistor's value factor by temperature
    and `corners` each corner's (xhigh, trim) factor.
    """
    currents = []
    for temp in xhigh_tc:
        for xhigh, trim in corners.values():
            r = (1 - trim_fraction) * xhigh * xhigh_tc[temp] + trim_fraction * trim * trim_tc[temp]
            currents.append((temp + KELVIN) / r)
    return max(currents) / min(currents)


def choose_trim_fraction(spread_of, most: float = TRIM_FRACTION_MAX, step: float = TRIM_FRACTION_STEP) -> tuple[float, dict[float, float]]:
    fractions = [round(step * index, 6) for index in range(int(round(most / step)) + 1)]
    spreads = {x: spread_of(x) for x in fractions}
    best = min(fractions, key=lambda x: (round(spreads[x], 9), -x))
    return best, spreads


def ir_width(table, process: str, temp: float, current: float, k: int, most_v: float = None) -> float | None:
    """Narrowest M1 width, on a 2 % grid, whose loop drop IR stays within budget."""
    most_v = IR_MAX_V if most_v is None else most_v
    for step in range(400):
        w1 = 1.0 * 1.02**step
        if current / w1 > table.top_density(NMOS_L) or current / (k * w1) < tables.densities()[0]:
            continue
        if _ir_eff(table, process, temp, current, w1, k)[2] <= most_v:
            return w1
    return None


def sense_width(leak_a: dict[str, float], capacity_a_per_um: dict[str, float], margin: float = SENSE_MARGIN) -> tuple[float, str]:
    """Width of the sense copy that sinks `margin` times the leaker's current at every corner."""
    if set(leak_a) != set(capacity_a_per_um) or not leak_a:
        raise ValueError("leak and sense tables must cover the same corners")
    needs = {corner: margin * leak_a[corner] / capacity_a_per_um[corner] for corner in leak_a}
    corner, width = worst(needs, "max")
    return width, corner


def least_margin(margins_by_case: dict[str, dict[str, float]]) -> tuple[str, str, float]:
    """The case and device with the least headroom margin."""
    leasts = {case: worst(margins, "min") for case, margins in margins_by_case.items()}
    case = min(leasts, key=lambda name: leasts[name][1])
    device, value = leasts[case]
    return case, device, value


def most_least_margin(base: list[float], gradients: list[list[float]], bounds: list[tuple[float, float]]):
    """Knob offsets that maximise the least of linearised margins, by linear programming.

    Margin i is base[i] + sum_j gradients[i][j] * offset[j]; each offset stays
    inside its bounds. Returns the offsets and the least margin they predict.
    """
    from scipy.optimize import linprog

    if not base or len(base) != len(gradients) or any(len(row) != len(bounds) for row in gradients):
        raise ValueError("margins, gradients and bounds do not agree")
    knobs = len(bounds)
    cost = [0.0] * knobs + [-1.0]
    rows = [[-g for g in row] + [1.0] for row in gradients]
    result = linprog(cost, A_ub=rows, b_ub=list(base), bounds=list(bounds) + [(None, None)], method="highs")
    if not result.success:
        raise SizingError(f"headroom search failed: {result.message}")
    return [float(value) for value in result.x[:knobs]], float(result.x[-1])


def headroom_met(margins_by_case: dict[str, dict[str, float]], rule_v: float = HEADROOM_V) -> bool:
    _, _, value = least_margin(margins_by_case)
    # rounding keeps a margin of exactly the rule from failing on float noise
    return round(value, 9) >= rule_v


def leaker_currents(kit: Kit, parts: dict, jobs: int, folder: Path) -> dict[str, tuple[float, float]]:
    """The start-up pull-up current into the sense node held at VSS, at 1.08 V and 1.32 V, at each table condition."""
    branch = netlist.leaker(parts["leaker"], parts["leak_res"], parts["leak_segments"], parts["leak_mirror"])
    decks = []
    for process, temp in tables.CONDITIONS:
        lines = [f"* start-up leaker, {process} {temp:g} C", *spice.continuous_lines(kit, process), f".temp {temp:g}"]
        lines += [".subckt leaker VDD VSS sn", *branch, ".ends leaker"]
        for tag, vdd in (("low", VDD_LOW), ("high", VDD_HIGH)):
            lines += [f"V{tag} {tag} 0 {vdd:g}", f"Vsn{tag} sn{tag} 0 0", f"X{tag} {tag} 0 sn{tag} leaker"]
        lines += [".control", "op", "let leak_low = i(vsnlow)", "let leak_high = i(vsnhigh)",
                  "print leak_low leak_high", ".endc", ".end"]
        decks.append("\n".join(lines) + "\n")
    runs = spice.run_many(decks, folder=folder, jobs=jobs, expect=["leak_low", "leak_high"])
    found = {}
    for (process, temp), run in zip(tables.CONDITIONS, runs):
        low, high = run.figures["leak_low"][0], run.figures["leak_high"][0]
        if not (0 < low < LEAK_PLAUSIBLE_A and 0 < high < LEAK_PLAUSIBLE_A):
            raise SizingError(f"leaker current {low:.3g} A at 1.08 V and {high:.3g} A at 1.32 V at {process} {temp:g} C")
        found[f"{process} {temp:g}"] = (low, high)
    return found


def implausible(result: dict) -> str:
    """Why an operating point cannot be the running block, or an empty string."""
    currents = result["iout_ua"]
    if not all(PLAUSIBLE_UA[0] < value < PLAUSIBLE_UA[1] for value in currents):
        return f"output currents {min(currents):.3g} to {max(currents):.3g} uA"
    if result["vsn_v"] > SENSE_OFF_V:
        return f"sense node at {result['vsn_v']:.3f} V"
    if not all(abs(value) < PLAUSIBLE_V for value in result["margins"].values()):
        return "a headroom margin beyond the supply"
    return ""


# simulation

@dataclass(frozen=True)
class Case:
    tag: str
    tree: BiasTree
    vdd: float
    res_scale: float = 1.0
    copy_scale: float = 1.0


class TreeRunner:
    """Operating points of several variants of the block, one deck a corner."""

    def __init__(self, kit: Kit, jobs: int | None = None):
        self.kit = kit
        self.jobs = jobs or os.cpu_count() or 1
        self.runs = 0

    def deck(self, section: str, temp: float, cases: list[Case], hint: bool = False) -> tuple[str, list[str]]:
        lines = [
            f"* bias tree sizing, {section} {temp:g} C",
            *spice.continuous_lines(self.kit, section),
            f".temp {temp:g}",
        ]
        for case in cases:
            lines.append(netlist.bias_tree_netlist(case.tree, case.res_scale, case.copy_scale, tag=f"_{case.tag}"))
        for case in cases:
            lines.append(f"Vs{case.tag} s{case.tag} 0 {case.vdd:g}")
            lines += benches.tree_instance(f"{case.tag}", f"s{case.tag}", cell=f"bias_tree_{case.tag}")
            if hint:
                top = f"x{case.tag}dut"
                sets = {f"{top}.pg": case.vdd - 0.55, f"{top}.pc": case.vdd - 0.8, f"{top}.ncas": 0.65}
                sets.update({f"{top}.xcore.{net}": volts for net, volts in RUNNING_NODES_V.items()})
                lines.append(".nodeset " + " ".join(f"v({net})={volts:.3f}" for net, volts in sets.items()))
        lines += [".control", "op"]
        names = []
        for case in cases:
            tag = case.tag
            lines += benches.margin_lines(tag, f"s{tag}", suffix=f"_{tag}")
            for k in range(1, benches.OUTPUTS + 1):
                lines.append(f"let i{k}_{tag} = i(v{tag}m{k})")
            lines.append(f"let idd_{tag} = -i(vs{tag})")
            lines.append(f"let vsn_{tag} = v(x{tag}dut.xcore.sn)")
            case_names = [f"{m}_{tag}" for m in benches.MARGINS]
            case_names += [f"i{k}_{tag}" for k in range(1, benches.OUTPUTS + 1)] + [f"idd_{tag}", f"vsn_{tag}"]
            lines.append("print " + " ".join(case_names))
            names += case_names
        lines += [".endc", ".end"]
        return "\n".join(lines), names

    @staticmethod
    def read(figures: dict, section: str, temp: float, cases: list[Case]) -> dict[str, dict]:
        found = {}
        for case in cases:
            tag = case.tag

            def value(name):
                values = figures[f"{name}_{tag}".lower()]
                if len(values) != 1:
                    raise SizingError(f"{name} of case {tag} printed {len(values)} times at {section} {temp:g} C")
                return values[0]

            found[tag] = {
                "margins": {m: value(m) for m in benches.MARGINS},
                "iout_ua": [value(f"i{k}") * 1e6 for k in range(1, benches.OUTPUTS + 1)],
                "idd_ua": value("idd") * 1e6,
                "vsn_v": value("vsn"),
            }
        return found

    def run(self, jobs: list[tuple[str, float, list[Case]]]) -> dict[tuple[str, float], dict[str, dict]]:
        # one case a deck: with several copies in one deck ngspice's gmin
        # stepping drove the res_xhigh_po body expression out of range, and
        # source stepping alone stalled for minutes at fs 85 C
        singles = [(section, temp, [case]) for section, temp, cases in jobs for case in cases]
        folder = Path(tempfile.mkdtemp(prefix="aqueduct-tree-"))
        results: dict = {}

        def batch(indices: list[int], hint: bool) -> list[tuple[int, dict, str]]:
            decks = [self.deck(*singles[index], hint) for index in indices]
            runs = spice.run_many([text for text, _ in decks], folder=folder / ("hinted" if hint else "plain"),
                                  jobs=self.jobs, expect_each=[names for _, names in decks])
            out = []
            for index, run in zip(indices, runs):
                found = self.read(run.figures, *singles[index])
                trouble = "; ".join(f"case {tag}: {why}" for tag, result in found.items() if (why := implausible(result)))
                out.append((index, found, trouble))
            return out

        retry = []
        for index, found, trouble in batch(list(range(len(singles))), hint=False):
            if trouble:
                retry.append(index)
            else:
                results.setdefault(singles[index][:2], {}).update(found)

        # Newton can settle where node voltages run far below VSS, which the
        # schematic allows because its devices carry no junction areas; a node
        # set near the running state takes it back
        if retry:
            for index, found, trouble in batch(retry, hint=True):
                if trouble:
                    section, temp, _ = singles[index]
                    raise SizingError(f"{trouble} at {section} {temp:g} C (decks kept in {folder})")
                results.setdefault(singles[index][:2], {}).update(found)
        shutil.rmtree(folder, ignore_errors=True)
        self.runs += len(singles)
        return results


# sizing steps

@dataclass
class ResistorLine:
    """Value of a resistor at one width as offset + slope * L, at tt 27 C."""

    offset: float
    slope: float

    def length(self, ohms: float) -> float:
        return (ohms - self.offset) / self.slope


def _resistor_line(kit: Kit, device: str, w: float, lengths: tuple[float, float]) -> ResistorLine:
    values = resistor_ohms(kit, device, [(w, lengths[0]), (w, lengths[1])])
    slope = (values[1] - values[0]) / (lengths[1] - lengths[0])
    if slope <= 0:
        raise SizingError(f"{device} at W {w} does not rise with length")
    return ResistorLine(values[0] - slope * lengths[0], slope)


def _table_current(table: tables.Table, process: str, temp: float, l: float, vgs: float, w: float) -> float:
    return table.density_for_vgs(process, temp, l, vgs) * w


def _ir_eff(table: tables.Table, process: str, temp: float, current: float, w1: float, k: int) -> tuple[float, float, float]:
    first = table.lookup(process, temp, NMOS_L, current / w1)
    second = table.lookup(process, temp, NMOS_L, current / (k * w1))
    ir = first.vgs - second.vgs
    return ir + 1.0 / second.gm_id - 1.0 / first.gm_id, first.gm_id, ir


def _ptat(temp: float, resistance: float) -> float:
    return (temp + KELVIN) / (NOMINAL[1] + KELVIN) / resistance


def size_bias_tree(
    kit: Kit,
    table_folder: Path | str,
    array: MirrorArray | None = None,
    jobs: int | None = None,
    log=print,
) -> BiasTree:
    device_tables = tables.load_all(table_folder)
    data = kit.resistors()
    ntab, ptab = device_tables[NMOS], device_tables[PMOS]
    runner = TreeRunner(kit, jobs)
    a_n, a_p = kit.mismatch[NMOS], kit.mismatch[PMOS]
    record: dict = {}

    if array is None:
        array = size_mirror_array(kit)
        log(f"mirror array unit {array.segment.w:g}/{array.segment.l:g} x {array.segments}")
    unit_area = array.segment.w * array.segments * array.segment.l
    unit_pct = array.predicted["gm_id"] * a_n / math.sqrt(unit_area) * 100.0

    # core current: the window's geometric centre at tt 27 C
    current_ua = round(math.sqrt(WINDOW_UA[0] * WINDOW_UA[1]), 2)
    current = current_ua * 1e-6

    # trim fraction for the least spread under the card's TC
    nd_tc = {temp: _sim_trim_tc(data, temp) for temp in TEMPS}
    xhigh_card = {temp: data.card_tc(XHIGH, temp) / data.card_tc(XHIGH, NOMINAL[1]) for temp in TEMPS}
    corners = {
        "nom": (1.0, 1.0),
        "high": (1.0 + data.sheets[XHIGH].spread_high, 1.0 + data.sheets[TRIM].spread_high),
        "low": (1.0 + data.sheets[XHIGH].spread_low, 1.0 + data.sheets[TRIM].spread_low),
    }
    x, card_spreads = choose_trim_fraction(lambda f: card_spread(f, xhigh_card, nd_tc, corners))
    sim_spread = card_spread(x, {temp: 1.0 for temp in TEMPS}, nd_tc, corners)
    record["trim_fraction"] = x
    record["model_spread_card_by_x"] = {f"{key:.2f}": value for key, value in card_spreads.items()}
    record["model_spread_sim"] = sim_spread
    log(f"trim fraction {x:g}: model spread {card_spreads[x]:.3f} with the card's TC, {sim_spread:.3f} simulated")

    # K and M1 from the NMOS pair's share of the sigma target, with IR inside
    # its headroom budget at the cold corner
    share = math.sqrt(max(SIGMA_TARGET_PCT**2 - unit_pct**2 - 0.3**2, 0.0) / 2.0)
    cold = ("sf", TEMPS[0])
    cold_current = current * _ptat(cold[1], 1.0)
    options = {}
    for k in K_CHOICES:
        w1 = ir_width(ntab, *cold, cold_current, k)
        if w1 is None:
            continue
        for _ in range(6):
            ir_eff, _, ir = _ir_eff(ntab, *cold, cold_current, w1, k)
            area = a_n**2 * (1 + 1 / k) / (share / 100.0 * ir_eff) ** 2
            w1 = max(area / NMOS_L, w1)
        options[k] = (w1 * NMOS_L * (1 + k), w1, ir)
    if not options:
        raise SizingError(f"no K keeps IR under {IR_MAX_V * 1e3:.0f} mV at {cold[0]} {cold[1]:g} C")
    least = min(value[0] for value in options.values())
    k = min(key for key, value in options.items() if value[0] <= least * 1.05)
    w1 = _round(options[k][1])
    record["k_options"] = {str(key): {"area_um2": value[0], "w1_um": value[1], "ir_cold_v": value[2]}
                           for key, value in options.items()}
    log(f"K {k}, M1 {w1:g}/{NMOS_L:g}")

    # PMOS area from its share, its length from the headroom at the two ends of the VSG range
    ir_eff, gm_id_n, ir_cold = _ir_eff(ntab, *cold, current * _ptat(cold[1], 1.0), w1, k)
    hot = ("fs", TEMPS[1])
    headroom_rows = {}
    for l in PMOS_LENGTHS:
        w = 40.0
        for _ in range(4):
            gm_id_p = ptab.lookup(*cold, l, current * _ptat(cold[1], 1.0) / w).gm_id
            area = 2 * (gm_id_p * a_p) ** 2 * (1 + 1 / (gm_id_n * ir_eff) ** 2) / (share / 100.0) ** 2
            w = area / l
        if w < l:
            continue
        i_cold, i_hot = current * _ptat(cold[1], 1.0), current * _ptat(hot[1], 1.0)
        vsg_cold = ptab.lookup(*cold, l, i_cold / w).vgs
        hot_point = ptab.lookup(*hot, l, i_hot / w)
        n_cold = ntab.lookup(*cold, CASCODE_L, i_cold / w1)
        slack_hot = hot_point.vgs - 2 * (hot_point.vdsat + HEADROOM_V)
        slack_cold = VDD_LOW - vsg_cold - ir_cold - 2 * (n_cold.vdsat + HEADROOM_V)
        headroom_rows[l] = {"w": w, "area": area, "slack_hot_v": slack_hot, "slack_cold_v": slack_cold}
    if not headroom_rows:
        raise SizingError("no PMOS length gives a device wider than long")
    lp = max(headroom_rows, key=lambda l: min(headroom_rows[l]["slack_hot_v"], headroom_rows[l]["slack_cold_v"]))
    wp = _round(headroom_rows[lp]["w"])
    record["pmos_headroom_by_l"] = {f"{l:g}": row for l, row in headroom_rows.items()}
    log(f"PMOS {wp:g}/{lp:g}")

    # start-up: the sense copy sinks twice the leaker's largest current
    leak_line = _resistor_line(kit, XHIGH, LEAK_RES_W, (20.0, 60.0))
    leak_res = Resistor("leak_res", XHIGH, LEAK_RES_W, round(leak_line.length(LEAK_OHMS / LEAK_SEGMENTS), 2))
    leak_parts = {
        "leaker": Mosfet("leaker", NATIVE, *LEAKER),
        "leak_mirror": Mosfet("leak_mirror", PMOS, *LEAK_MIRROR),
        "leak_res": leak_res,
        "leak_segments": LEAK_SEGMENTS,
    }
    with tempfile.TemporaryDirectory(prefix="leaker_") as folder:
        leak_both = leaker_currents(kit, leak_parts, runner.jobs, Path(folder))
    runner.runs += len(leak_both)
    leak = {corner: high for corner, (low, high) in leak_both.items()}
    capacity = {}
    for process, temp in tables.CONDITIONS:
        vgs1 = ntab.lookup(process, temp, NMOS_L, current * _ptat(temp, 1.0) / w1).vgs
        capacity[f"{process} {temp:g}"] = ntab.density_for_vgs(process, temp, SENSE_L, vgs1)
    sense_w, sense_corner = sense_width(leak, capacity)
    sense_w = max(_round(sense_w + GRID), 0.42)
    least_corner, least_leak = worst({corner: low for corner, (low, high) in leak_both.items()}, "min")
    record["startup"] = {
        "leak_max_a": max(leak.values()),
        "leak_min_a": least_leak,
        "leak_min_at": least_corner,
        "leak_res_ohm": LEAK_OHMS,
        "sense_width_um": sense_w,
        "sense_sets_width_at": sense_corner,
    }

    core = BiasCore(
        k=k,
        nmos=Mosfet("nmos", NMOS, w1, NMOS_L),
        ncas=Mosfet("ncas", NMOS, w1, CASCODE_L),
        nbias=Mosfet("nbias", NMOS, max(_round(w1 / NBIAS_RATIO), 0.42), CASCODE_L),
        **pmos_family(wp, lp),
        array_diode=Mosfet("array_diode", NMOS, array.cascode.w, array.cascode.l),
        array_diodes=array.segments,
        **leak_parts,
        sense=Mosfet("sense", NMOS, sense_w, SENSE_L),
        sense_cascode=Mosfet("sense_cascode", NMOS, sense_w, SENSE_CASCODE_L),
        injector=Mosfet("injector", NMOS, *INJECTOR),
        segment=Resistor("segment", XHIGH, SEGMENT_W, 10.0),
        segments=1,
        trim=Resistor("trim", TRIM, TRIM_W, 100.0),
        rb=Resistor("rb", XHIGH, BIAS_RES_W, 20.0),
        rb_trim=Resistor("rb_trim", TRIM, BIAS_TRIM_W, 100.0),
        rp=Resistor("rp", XHIGH, BIAS_RES_W, 20.0),
        rp_trim=Resistor("rp_trim", TRIM, BIAS_TRIM_W, 100.0),
        rn=Resistor("rn", XHIGH, BIAS_RES_W, 40.0),
        rn_trim=Resistor("rn_trim", TRIM, BIAS_TRIM_W, 100.0),
    )
    _check_bins(kit, core)

    # resistor values at tt 27 C, as lines in length
    lines = {
        "segment": _resistor_line(kit, XHIGH, SEGMENT_W, (10.0, 30.0)),
        "trim": _resistor_line(kit, TRIM, TRIM_W, (100.0, 300.0)),
        "bias": _resistor_line(kit, XHIGH, BIAS_RES_W, (20.0, 60.0)),
        "bias_trim": _resistor_line(kit, TRIM, BIAS_TRIM_W, (100.0, 300.0)),
    }

    def with_resistance(core: BiasCore, ohms: float, segments: int) -> BiasCore:
        xhigh = (1 - x) * ohms / segments
        return replace(
            core,
            segments=segments,
            segment=replace(core.segment, l=round(lines["segment"].length(xhigh), 3)),
            trim=replace(core.trim, l=round(lines["trim"].length(x * ohms), 2)),
        )

    def with_drops(core: BiasCore, drops: dict[str, float]) -> BiasCore:
        changed = {}
        for name, volts in drops.items():
            ohms_here = volts / current
            changed[name] = replace(getattr(core, name), l=round(lines["bias"].length((1 - x) * ohms_here), 2))
            trim = getattr(core, f"{name}_trim")
            changed[f"{name}_trim"] = replace(trim, l=round(lines["bias_trim"].length(x * ohms_here), 2))
        return replace(core, **changed)

    def with_knobs(core: BiasCore, values: dict[str, float]) -> BiasCore:
        ncas = _round(w1 * math.exp(values["ncas"]))
        scaled = replace(
            core,
            array_diode=replace(core.array_diode, l=_round(values["casc"])),
            ncas=replace(core.ncas, w=ncas),
            nbias=replace(core.nbias, w=max(_round(ncas / NBIAS_RATIO), 0.42)),
            **pmos_family(_round(wp * math.exp(values["pmos"])), lp, math.exp(values["pcas"])),
        )
        return with_drops(scaled, {knob: values[knob] for knob in DROP_KNOBS})

    # the array's cascode follows the core's copy of it, and the PMOS copy's
    # cascode is twice as wide as the core's, which gives the copy more of
    # the drop below VDD where 3 sigma more current squeezes it
    def tree_of(core: BiasCore) -> BiasTree:
        fed = replace(array, cascode=replace(array.cascode, l=core.array_diode.l))
        cascode = replace(core.pcas, name="copy_cascode", w=_round(core.pcas.w * COPY_CASCODE_RATIO))
        return BiasTree(core=core, array=fed, copy=replace(core.pmos, name="copy"), copy_cascode=cascode)

    # resistance: the table's estimate, then scaled on the simulated current at tt 27 C
    ir_nominal = _ir_eff(ntab, *NOMINAL, current, w1, k)[2]
    ohms = ir_nominal / current
    core = with_drops(with_resistance(core, ohms, 1), START_DROPS_V)
    for _ in range(2):
        cases = [Case(f"s{index}", tree_of(with_resistance(core, ohms * scale, 1)), 1.2)
                 for index, scale in enumerate(CALIBRATION_SCALES)]
        found = runner.run([(NOMINAL[0], NOMINAL[1], cases)])[NOMINAL]
        currents = [np.mean(found[case.tag]["iout_ua"]) for case in cases]
        if not all(b < a for a, b in zip(currents, currents[1:])):
            raise SizingError(f"simulated current does not fall with R: {currents}")
        scale = float(np.interp(current_ua, currents[::-1], CALIBRATION_SCALES[::-1]))
        ohms *= scale
    core = with_resistance(core, ohms, 1)
    record["resistance_ohm"] = ohms
    log(f"R {ohms / 1e3:.1f} kohm, x {x:g}")

    # first pass over the headroom corners to find the 85 C current and the segment cap
    sigma_scale = 1.0
    found = _headroom_runs(runner, [("c", tree_of(core), 1.0)], sigma_scale, modes=("s",))
    hot_currents = [max(by_case["cs"]["iout_ua"]) for (section, temp), by_case in found.items() if temp == TEMPS[1]]
    cap = segment_cap(max(hot_currents), x)
    segments = max(1, min(cap, 8))
    record["segment_cap"] = {"i85_max_ua": max(hot_currents), "cap": cap, "segments": segments,
                             "window_catches_short": cap >= 1}
    core = with_resistance(core, ohms, segments)

    # common-current sigma from the sized devices, worst over the headroom corners
    resistor_pct = _resistor_sigma_pct(kit, core, lines["segment"], ohms, x)

    def common_sigma(core: BiasCore) -> tuple[float, str, dict[str, float]]:
        parts_by_corner = {}
        for process, temp in HEADROOM_CORNERS + (NOMINAL,):
            i_t = current * _ptat(temp, 1.0)
            ir_eff_t, gm_id_n_t, _ = _ir_eff(ntab, process, temp, i_t, core.nmos.w, k)
            gm_id_p_t = ptab.lookup(process, temp, _tabled_length(ptab, core.pmos.l), i_t / core.pmos.w).gm_id
            parts_by_corner[f"{process} {temp:g}"] = sigma_parts(
                a_n=a_n, a_p=a_p, nmos_area=core.nmos.w * core.nmos.l, k=k,
                pmos_area=core.pmos.w * core.pmos.l, copy_area=core.pmos.w * core.pmos.l,
                ir_eff=ir_eff_t, gm_id_n=gm_id_n_t, gm_id_p=gm_id_p_t,
                resistor_pct=resistor_pct, unit_pct=unit_pct,
            )
        corner = max(parts_by_corner, key=lambda name: rss(parts_by_corner[name]))
        return rss(parts_by_corner[corner]), corner, parts_by_corner[corner]

    sigma_pct, _, _ = common_sigma(core)
    sigma_scale = 1.0 + 3.0 * sigma_pct / 100.0

    # bias drops and PMOS width: margins linearised about a point by finite
    # differences, the least of them maximised, and the result simulated again
    values = {**START_DROPS_V, "pmos": 0.0, "pcas": 0.0, "ncas": 0.0, "casc": array.cascode.l}
    searches = []
    best = None
    for _ in range(SEARCH_ROUNDS):
        points = [("b", dict(values))]
        for index, knob in enumerate(KNOBS):
            moved = dict(values)
            moved[knob] += KNOB_STEPS[knob]
            points.append((f"d{index}", moved))
        variants = [(tag, tree_of(with_knobs(core, point)), 1.0) for tag, point in points]
        found = _headroom_runs(runner, variants, sigma_scale, modes=SEARCH_MODES)
        base, gradients, labels = [], [], []
        for (section, temp), by_case in found.items():
            for tag, result in by_case.items():
                if not tag.startswith("b"):
                    continue
                mode = tag[1:]
                for key, value in result["margins"].items():
                    base.append(value)
                    labels.append(f"{section} {temp:g} {_case_words(tag)} {key}")
                    gradients.append([
                        (by_case[f"d{index}{mode}"]["margins"][key] - value) / KNOB_STEPS[knob]
                        for index, knob in enumerate(KNOBS)
                    ])
        start = min(base)
        if best is None or start > best[0]:
            best = (start, dict(values))
        if start >= HEADROOM_V + SEARCH_SPARE_V:
            searches.append({"least_before_v": start, "knobs": dict(values)})
            log(f"headroom search: least margin {start * 1e3:.1f} mV")
            break
        # each round moves a knob at most TRUST_STEPS of its step, where the lines still hold
        bounds = []
        for knob in KNOBS:
            reach = TRUST_STEPS * abs(KNOB_STEPS[knob])
            low = max(KNOB_BOUNDS[knob][0], values[knob] - reach)
            high = min(KNOB_BOUNDS[knob][1], values[knob] + reach)
            bounds.append((low - values[knob], high - values[knob]))
        offsets, predicted = most_least_margin(base, gradients, bounds)
        values = {knob: values[knob] + offset for knob, offset in zip(KNOBS, offsets)}
        expected = [m + sum(g * o for g, o in zip(row, offsets)) for m, row in zip(base, gradients)]
        binding = sorted(zip(expected, labels))[:BINDING_SHOWN]
        searches.append({"least_before_v": start, "least_predicted_v": predicted, "knobs": dict(values),
                         "binding": [f"{label} {value * 1e3:.1f} mV" for value, label in binding]})
        log(f"headroom search: least margin {start * 1e3:.1f} mV, {predicted * 1e3:.1f} mV predicted")
    # the last step is taken only if it beats the best point simulated so far
    if values != best[1]:
        trial = _headroom_runs(runner, [("t", tree_of(with_knobs(core, values)), 1.0)], sigma_scale, modes=SEARCH_MODES)
        least = min(m for by_case in trial.values() for result in by_case.values() for m in result["margins"].values())
        searches.append({"least_before_v": least, "knobs": dict(values)})
        if least < best[0]:
            values = dict(best[1])
    core = with_knobs(core, values)
    record["headroom_search"] = searches

    # the PMOS width moved, so the sigma and the +3 sigma feed are taken again
    sigma_pct, sigma_corner, parts = common_sigma(core)
    sigma_scale = 1.0 + 3.0 * sigma_pct / 100.0
    record["common_sigma"] = {
        "sigma_pct": sigma_pct,
        "corner": sigma_corner,
        "parts_pct": parts,
        "target_pct": SIGMA_TARGET_PCT,
        "not_modelled": {"trim": f"{TRIM} carries {x:g} of R and has no mismatch model in the kit"},
    }
    log(f"common-current sigma {sigma_pct:.2f} % at {sigma_corner}")
    record["bias_drops_v"] = {knob: values[knob] for knob in DROP_KNOBS}

    # final headroom judgement, simulated and with the card's TC, nominal and +3 sigma
    tree = tree_of(core)
    _check_bins(kit, core, tree)
    found = _headroom_runs(runner, [("f", tree, 1.0)], sigma_scale)
    margins = {}
    startup = {}
    for (section, temp), by_case in found.items():
        for tag, result in by_case.items():
            margins[f"{section} {temp:g} {_case_words(tag)}"] = result["margins"]
            startup[f"{section} {temp:g} {_case_words(tag)}"] = result["vsn_v"]
    case, device, value = least_margin(margins)
    record["headroom"] = {"least_margin_v": value, "device": device, "case": case, "rule_v": HEADROOM_V,
                          "by_case": {name: worst(m, "min") for name, m in margins.items()}}
    sense_corner, sense_v = worst(startup, "max")
    record["startup"].update({"sense_node_max_v": sense_v, "sense_node_max_at": sense_corner, "off_limit_v": SENSE_OFF_V})
    log(f"least headroom margin {value * 1e3:.1f} mV ({device}, {case}); sense node at most {sense_v * 1e3:.1f} mV")
    if not headroom_met(margins):
        raise _failed(f"least margin {value * 1e3:.1f} mV ({device}, {case}) is under {HEADROOM_V * 1e3:.0f} mV", record)
    if sense_v > SENSE_OFF_V:
        raise SizingError(f"sense node sits at {sense_v:.3f} V ({sense_corner}) with the core running")

    # window: every process and resistor corner, three temperatures, both supplies, both TCs
    window = _window_runs(runner, tree, data)
    record["window"] = window
    extremes_sim = {temp: (window["sim"]["least_ua"][str(temp)], window["sim"]["greatest_ua"][str(temp)]) for temp in TEMPS}
    extremes_card = {temp: (window["card"]["least_ua"][str(temp)], window["card"]["greatest_ua"][str(temp)]) for temp in TEMPS}
    bound_sim, bound_sim_temp = sigma_bound_pct(extremes_sim)
    bound_card, bound_card_temp = sigma_bound_pct(extremes_card)
    record["common_sigma"].update({
        "bound_pct": min(bound_sim, bound_card),
        "bound_sim_pct": bound_sim, "bound_sim_temp": bound_sim_temp,
        "bound_card_pct": bound_card, "bound_card_temp": bound_card_temp,
    })
    if sigma_pct > min(bound_sim, bound_card):
        raise SizingError(f"common-current sigma {sigma_pct:.2f} % exceeds the window's bound {min(bound_sim, bound_card):.2f} %")

    record["spice_runs"] = runner.runs
    record["core_current_ua"] = current_ua
    core.predicted = record
    tree.core = core
    tree.predicted = {
        "core_current_ua": current_ua,
        "spread_sim": window["sim"]["spread"],
        "spread_card": window["card"]["spread"],
        "common_sigma_pct": sigma_pct,
        "common_sigma_bound_pct": min(bound_sim, bound_card),
        "least_margin_v": value,
    }
    return tree


def pmos_family(wp: float, lp: float, cascode_scale: float = 1.0) -> dict[str, Mosfet]:
    """The PMOS mirror device and the devices sized from it."""
    pcas = _round(wp / 2 * cascode_scale)
    return {
        "pmos": Mosfet("pmos", PMOS, wp, lp),
        "pcas": Mosfet("pcas", PMOS, pcas, CASCODE_L),
        "pbias": Mosfet("pbias", PMOS, _round(wp / PBIAS_SCALE), max(lp / PBIAS_SCALE, 0.35)),
        "pdiode": Mosfet("pdiode", PMOS, max(_round(pcas / PDIODE_RATIO), 0.42), CASCODE_L),
    }


def _check_bins(kit: Kit, core: BiasCore, tree: BiasTree | None = None) -> None:
    devices = [core.nmos, core.ncas, core.nbias, core.pmos, core.pcas, core.pbias, core.pdiode,
               core.array_diode, core.leaker, core.leak_mirror, core.sense, core.sense_cascode, core.injector]
    if tree is not None:
        devices += [tree.copy, tree.copy_cascode, tree.array.cascode]
    for device in devices:
        try:
            kit.check_size(device.kind, device.w, device.l)
        except KitError as error:
            raise SizingError(f"{device.name}: {error}") from None


def _failed(message: str, record: dict) -> SizingError:
    error = SizingError(message)
    error.record = record
    return error


def _tabled_length(table: tables.Table, l: float) -> float:
    if any(abs(l - length) <= 1e-9 * length for length in table.lengths):
        return l
    raise SizingError(f"{table.device} L {l:g} is not tabled")


def _sim_trim_tc(data, temp: float) -> float:
    # ngspice applies the trim's card from its own tnom of 27 C
    card = data.cards[TRIM]
    delta = temp - NOMINAL[1]
    return 1 + card.tc1(data.sheets[TRIM].nominal) * delta + card.tc2 * delta**2


def _resistor_sigma_pct(kit: Kit, core: BiasCore, line: ResistorLine, ohms: float, x: float) -> float:
    """Relative sigma of R from its res_xhigh_po segments' bodies and heads; the trim is not modelled."""
    segment_ohms = line.offset + line.slope * core.segment.l
    head_ohms = max(line.offset, 0.0) / 2
    body_ohms = segment_ohms - 2 * head_ohms
    body = kit.res_body / math.sqrt(core.segment.w * core.segment.l)
    head = kit.res_head / math.sqrt(core.segment.w)
    variance = core.segments * ((body_ohms * body) ** 2 + 2 * (head_ohms * head) ** 2)
    return 100.0 * math.sqrt(variance) / ohms


def _case_words(tag: str) -> str:
    words = []
    words.append("card TC" if "k" in tag[1:] else "sim TC")
    if "x" in tag[1:]:
        words.append("+3 sigma")
    return ", ".join(words)


MODES = ("s", "k", "sx", "kx")


def _headroom_runs(runner: TreeRunner, variants, sigma_scale: float, modes=MODES):
    """Every variant at the four process corners, -40 C and 85 C, 1.08 V.

    Modes: s with the simulator's resistor TC, k with the card's, and x with
    the array fed 3 sigma above its nominal current.
    """
    data = runner.kit.resistors()
    jobs = []
    for process, temp in HEADROOM_CORNERS:
        card = data.card_tc(XHIGH, temp)
        cases = []
        for tag, tree, _ in variants:
            for mode in modes:
                cases.append(Case(
                    f"{tag}{mode}", tree, VDD_LOW,
                    res_scale=card if "k" in mode else 1.0,
                    copy_scale=sigma_scale if "x" in mode else 1.0,
                ))
        jobs.append((process, temp, cases))
    return runner.run(jobs)


def _window_runs(runner: TreeRunner, tree: BiasTree, data) -> dict:
    jobs = []
    for section in ("tt",) + PROCESSES + RESISTOR_SECTIONS:
        for temp in (TEMPS[0], NOMINAL[1], TEMPS[1]):
            card = data.card_tc(XHIGH, temp)
            cases = [Case(f"w{mode}{index}", tree, vdd, res_scale=card if mode == "k" else 1.0)
                     for mode in ("s", "k") for index, vdd in enumerate((VDD_LOW, VDD_HIGH))]
            jobs.append((section, temp, cases))
    found = runner.run(jobs)
    summary = {}
    for mode, label in (("s", "sim"), ("k", "card")):
        currents = {}
        for (section, temp), by_case in found.items():
            for tag, values in by_case.items():
                if tag[1] == mode:
                    currents.setdefault(temp, []).extend(values["iout_ua"])
        least = {str(temp): min(values) for temp, values in currents.items()}
        greatest = {str(temp): max(values) for temp, values in currents.items()}
        every = [value for values in currents.values() for value in values]
        summary[label] = {
            "least_ua": least,
            "greatest_ua": greatest,
            "spread": max(every) / min(every),
            "inside_window": min(every) >= WINDOW_UA[0] and max(every) <= WINDOW_UA[1],
        }
    summary["corners"] = [f"{section} {temp:g}" for section, temp in found]
    return summary
