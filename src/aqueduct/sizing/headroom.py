import math
from dataclasses import dataclass

from ..blocks import BiasCore, BiasTree
from ..pdk import Kit
from .common import HEADROOM_V, SizingError, check_bins, core_devices, failed, worst
from .draft import DROP_KNOBS, START_DROPS_V, Draft
from .matching import Budget, common_sigma
from .runner import CROSSED_CORNERS, PROCESS_CORNERS, SENSE_OFF_V, Corner, TreeRunner, case_words, headroom_runs

# knobs of the headroom search and their finite-difference steps: the three
# bias drops (V at the nominal current), the widths of the PMOS mirror and of
# both cascodes (log of their scale) and the array cascode's length (um)
KNOBS = DROP_KNOBS + ("pmos", "pcas", "ncas", "casc")
KNOB_STEPS = {
    "rb": 0.02, "rp": 0.02, "rn": 0.02,
    "pmos": math.log(1.15), "pcas": math.log(1.3), "ncas": math.log(1.3), "casc": -0.05,
}
KNOB_BOUNDS = {
    "rb": (0.03, 0.30), "rp": (0.03, 0.30), "rn": (0.08, 0.40),
    "pmos": (math.log(0.4), math.log(1.4)), "pcas": (0.0, math.log(6.0)), "ncas": (0.0, math.log(4.0)),
    "casc": (0.35, 0.6),
}


# the judged corners and the knobs' bounds
@dataclass(frozen=True)
class Plan:
    corners: tuple[Corner, ...]
    bounds: dict[str, tuple[float, float]]


PLAN = Plan(CROSSED_CORNERS, KNOB_BOUNDS)

SEARCH_MODES = ("s", "sx", "kx")
SEARCH_ROUNDS = 6
SEARCH_SPARE_V = 0.005
TRUST_STEPS = 2
BINDING_SHOWN = 8
# searches over a growing set of corners: each adds the judged corners that
# came within the spare of the rule
SEARCH_PASSES = 3
# widths of the copy's cascode tried after the search, as ratios to the core's
# cascodes, widest first
COPY_RATIOS = (1.5, 1.0, 0.75, 0.5)


@dataclass
class Headroom:
    """The core after the headroom search, with its sigma and the judgement over every corner."""

    core: BiasCore
    tree: BiasTree
    knobs: dict[str, float]
    sigma_pct: float
    sigma_corner: str
    sigma_parts: dict[str, float]
    searches: list[dict]
    judgement: dict
    sense: dict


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


def close_corners(margins_by_corner: dict[Corner, float], known: list[Corner],
                  rule_v: float = HEADROOM_V + SEARCH_SPARE_V) -> list[Corner]:
    """Corners not searched yet whose least margin came under the rule and its spare, least first."""
    close = [corner for corner, value in margins_by_corner.items() if corner not in known and round(value, 9) < rule_v]
    return sorted(close, key=lambda corner: margins_by_corner[corner])


def search(runner: TreeRunner, draft: Draft, core: BiasCore, sigma_scale: float, corners: list[Corner],
           values: dict[str, float], bounds_by_knob: dict[str, tuple[float, float]] = KNOB_BOUNDS,
           log=print) -> tuple[dict[str, float], list[dict]]:
    """Bias drops and widths from margins linearised by finite differences, the least of them maximised."""
    searches = []
    best = None
    for _ in range(SEARCH_ROUNDS):
        points = [("b", dict(values))]
        for index, knob in enumerate(KNOBS):
            moved = dict(values)
            moved[knob] += KNOB_STEPS[knob]
            points.append((f"d{index}", moved))
        variants = [(tag, draft.tree_of(draft.with_knobs(core, point))) for tag, point in points]
        found = headroom_runs(runner, variants, sigma_scale, corners, modes=SEARCH_MODES)
        base, gradients, labels = [], [], []
        for corner, by_case in found.items():
            for tag, result in by_case.items():
                if not tag.startswith("b"):
                    continue
                mode = tag[1:]
                for key, value in result["margins"].items():
                    base.append(value)
                    labels.append(f"{corner.label} {case_words(tag)} {key}")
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
            low = max(bounds_by_knob[knob][0], values[knob] - reach)
            high = min(bounds_by_knob[knob][1], values[knob] + reach)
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
        trial = headroom_runs(runner, [("t", draft.tree_of(draft.with_knobs(core, values)))], sigma_scale, corners,
                              modes=SEARCH_MODES)
        least = min(m for by_case in trial.values() for result in by_case.values() for m in result["margins"].values())
        searches.append({"least_before_v": least, "knobs": dict(values)})
        if least < best[0]:
            values = dict(best[1])
    return values, searches


def judge(runner: TreeRunner, tree: BiasTree, sigma_scale: float, corners: list[Corner]) -> tuple[dict, dict, dict]:
    """Margins and sense node of every case, simulated and with the card's TC, nominal and +3 sigma.

    Returns the margins and the sense node by case name, and the cases' names by corner.
    """
    found = headroom_runs(runner, [("f", tree)], sigma_scale, corners)
    margins, sense, names = {}, {}, {}
    for corner, by_case in found.items():
        for tag, result in by_case.items():
            name = f"{corner.label} {case_words(tag)}"
            margins[name] = result["margins"]
            sense[name] = result["vsn_v"]
            names.setdefault(corner, []).append(name)
    return margins, sense, names


def nominal_cases(margins: dict, names: dict) -> dict:
    return {name: margins[name] for corner, cases in names.items() if corner.res == "nom" for name in cases}


def narrow_copy(runner: TreeRunner, draft: Draft, core: BiasCore, sigma_scale: float, corners: list[Corner],
                judged: tuple[dict, dict, dict], log=print) -> tuple[BiasCore, tuple[dict, dict, dict], list[dict]]:
    """The copy's cascode narrowed while no margin falls below the least one already held.

    Its drain junction is most of IREF's capacitance to VDD. A narrower
    cascode takes more of the copy's drop, so the copy's margins bind in the end.
    """
    floor = min(HEADROOM_V, least_margin(judged[0])[2])
    tried = []
    for ratio in COPY_RATIOS:
        trial = draft.with_copy_ratio(core, ratio)
        if trial.copy_cascode.w >= core.copy_cascode.w:
            continue
        margins, sense, names = judge(runner, draft.tree_of(trial), sigma_scale, corners)
        case, device, value = least_margin(margins)
        held = round(value, 9) >= round(floor, 9) and headroom_met(nominal_cases(margins, names))
        tried.append({"ratio": ratio, "width_um": trial.copy_cascode.w, "least_margin_v": value,
                      "device": device, "case": case, "held": held})
        log(f"copy cascode {trial.copy_cascode.w:g} um: least margin {value * 1e3:.1f} mV ({device}, {case})")
        if not held:
            break
        core, judged = trial, (margins, sense, names)
    return core, judged, tried


def size_headroom(kit: Kit, runner: TreeRunner, draft: Draft, core: BiasCore, budget: Budget,
                  plan: Plan = PLAN, log=print) -> Headroom:
    """Search the knobs until every main device keeps its saturation voltage and the rule at every corner.

    The search starts on the process corners with nominal resistors. A judged
    corner that comes within the search's spare of the rule joins the search,
    and the search runs again from where it stopped.
    """
    sigma_pct, _, _ = common_sigma(core, budget)
    sigma_scale = 1.0 + 3.0 * sigma_pct / 100.0
    values = {**START_DROPS_V, "pmos": 0.0, "pcas": 0.0, "ncas": 0.0, "casc": draft.array.cascode.l}
    corners = plan.corners
    searched = [corner for corner in PROCESS_CORNERS if corner in corners]
    searches: list[dict] = []
    added: list[Corner] = []
    for attempt in range(SEARCH_PASSES):
        values, rounds = search(runner, draft, core, sigma_scale, searched, values, plan.bounds, log)
        if added:
            rounds[0]["corners_added"] = [corner.label for corner in added]
        searches += rounds
        sized = draft.with_knobs(core, values)

        # the PMOS width moved, so the sigma and the +3 sigma feed are taken again
        sigma_pct, sigma_corner, parts = common_sigma(sized, budget)
        sigma_scale = 1.0 + 3.0 * sigma_pct / 100.0
        log(f"common-current sigma {sigma_pct:.2f} % at {sigma_corner}")

        tree = draft.tree_of(sized)
        check_bins(kit, [*core_devices(sized), tree.array.cascode])
        margins, sense, names = judge(runner, tree, sigma_scale, list(corners))
        by_corner = {corner: least_margin({name: margins[name] for name in cases})[2] for corner, cases in names.items()}
        added = close_corners(by_corner, searched)
        if headroom_met(margins) or not added or attempt == SEARCH_PASSES - 1:
            break
        log(f"headroom: {', '.join(corner.label for corner in added)} join the search")
        searched += added

    sized, (margins, sense, names), narrowing = narrow_copy(runner, draft, sized, sigma_scale, list(corners),
                                                            (margins, sense, names), log)
    tree = draft.tree_of(sized)

    case, device, value = least_margin(margins)
    judgement = {"least_margin_v": value, "device": device, "case": case, "rule_v": HEADROOM_V,
                 "by_case": {name: worst(m, "min") for name, m in margins.items()}, "copy_cascode": narrowing}
    sense_case, sense_v = worst(sense, "max")
    log(f"least headroom margin {value * 1e3:.1f} mV ({device}, {case}); sense node at most {sense_v * 1e3:.1f} mV")

    # the rule binds at the process corners with nominal resistors; where the
    # resistor crossings miss it, the record says so and the sizing stands
    nominal = nominal_cases(margins, names)
    if len(nominal) < len(margins):
        held = headroom_met(margins)
        nominal_case, nominal_device, nominal_value = least_margin(nominal)
        judgement["nominal_resistors"] = {"least_margin_v": nominal_value, "device": nominal_device,
                                          "case": nominal_case}
        judgement["crossings_met"] = held
        if not held:
            log(f"headroom: the rule is missed at the resistor crossings, {value * 1e3:.1f} mV ({device}, {case})")
    result = Headroom(sized, tree, values, sigma_pct, sigma_corner, parts, searches, judgement,
                      {"sense_node_max_v": sense_v, "sense_node_max_at": sense_case, "off_limit_v": SENSE_OFF_V})
    if not headroom_met(nominal):
        least = judgement.get("nominal_resistors", {"least_margin_v": value, "device": device, "case": case})
        raise failed(f"least margin {least['least_margin_v'] * 1e3:.1f} mV ({least['device']}, {least['case']}) "
                     f"is under {HEADROOM_V * 1e3:.0f} mV", {"headroom_search": searches, "headroom": judgement})
    if sense_v > SENSE_OFF_V:
        raise SizingError(f"sense node sits at {sense_v:.3f} V ({sense_case}) with the core running")
    return result
