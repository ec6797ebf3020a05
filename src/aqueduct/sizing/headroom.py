import math
from dataclasses import dataclass, field
from typing import Callable

from .. import tables
from ..blocks import BiasCore, BiasTree
from ..pdk import Kit
from .common import (
    HEADROOM_V, PROCESSES, TEMPS, VDD_LOW, SizingError, check_bins, core_devices, failed, ptat, worst,
)
from .draft import COPY_CASCODE_RATIO, DROP_KNOBS, Draft
from .matching import SIGMA_TARGET_PCT, Budget, common_sigma
from .runner import JUDGED_CASES, SENSE_OFF_V, HeadCase, TreeRunner, case_runs
from .trust_region import Evaluate, Model, label_of, least_knob, most_least_margin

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

BOLTZMANN_V_PER_K = 8.617333e-5
# the consumer every output is loaded with, a diode-connected pfet_01v8_lvt
LOAD_W, LOAD_L = 5.0, 1.0
# a round moves each knob at most this many of its steps, times the trust scale
TRUST_STEPS = 2.0
# finite differences shrink with the trust scale, down to this share of a step
DIFFERENCE_FLOOR = 0.25
# the drawing grid: a step that moves no drawn size by this much is no step
GRID_UM = 0.005
# a linear program that promises less than this is at its optimum
STALL_V = 1e-4
# cases named as binding: within this of the least margin
BINDING_V = 1e-3
BINDING_SHOWN = 8
# rounds at which the search gives up with an error; never a silent end
MOST_ROUNDS = 24
# the common-current sigma's slack to its target counts as this much margin a percent
SIGMA_V_PER_PCT = 0.02
# the narrowed knob keeps the linearised margins this far over the rule, and
# ends once a step would move it less than this (2 % of the copy's width)
NARROW_GUARD_V = 2e-4
NARROW_LEAST = math.log(1.02)
# cases searched from the start: each device's least cases, and every case under the rule and this
SEARCHED_PER_DEVICE = 2
SEARCHED_WITHIN_V = 0.001
# the copy's cascode, as the log of its width over the core's cascodes: it
# starts twice as wide and is narrowed once the searched cases hold, because
# its drain junction loads IREF
COPY_STEP = math.log(1.3)
COPY_BOUNDS = (math.log(0.5), math.log(COPY_CASCODE_RATIO))


@dataclass(frozen=True)
class Settings:
    """How the search moves and when it stops; `narrow` names a knob taken as low as the rule allows."""

    steps: dict[str, float]
    bounds: dict[str, tuple[float, float]]
    rule_v: float = HEADROOM_V
    most_rounds: int = MOST_ROUNDS
    grid_um: float = GRID_UM
    trust_steps: float = TRUST_STEPS
    stall_v: float = STALL_V
    narrow: str | None = None
    narrow_guard_v: float = NARROW_GUARD_V
    narrow_least: float = NARROW_LEAST


SETTINGS = Settings({**KNOB_STEPS, "copy": COPY_STEP}, {**KNOB_BOUNDS, "copy": COPY_BOUNDS}, narrow="copy")

# geometry(values) gives each knob's drawn size change in um per unit of the knob
Geometry = Callable[[dict[str, float]], dict[str, float]]
# limits(values) gives slacks, worked out without simulation, that must stay at or above zero
Limits = Callable[[dict[str, float]], dict[str, float]]


@dataclass
class Converged:
    values: dict[str, float]
    judged: dict
    rounds: list[dict] = field(default_factory=list)
    searched: list = field(default_factory=list)


def least_margin(margins_by_case: dict) -> tuple:
    """The case, device and value of the least headroom margin."""
    if not margins_by_case:
        raise ValueError("no cases to pick from")
    leasts = {case: worst(margins, "min") for case, margins in margins_by_case.items()}
    case = min(leasts, key=lambda name: leasts[name][1])
    device, value = leasts[case]
    return case, device, value


def headroom_met(margins_by_case: dict, rule_v: float = HEADROOM_V) -> bool:
    _, _, value = least_margin(margins_by_case)
    # rounding keeps a margin of exactly the rule from failing on float noise
    return round(value, 9) >= rule_v


def margins_of(results: dict) -> dict:
    return {case: result["margins"] for case, result in results.items()}


def searched_cases(margins_by_case: dict, rule_v: float = HEADROOM_V, per_device: int = SEARCHED_PER_DEVICE,
                   within_v: float = SEARCHED_WITHIN_V) -> list:
    """The cases that bind: each device's least ones, and every case under the rule and `within_v`, least first."""
    chosen = set()
    devices = {device for margins in margins_by_case.values() for device in margins}
    for device in devices:
        holding = [case for case in margins_by_case if device in margins_by_case[case]]
        holding.sort(key=lambda case: (margins_by_case[case][device], label_of(case)))
        chosen.update(holding[:per_device])
    for case, margins in margins_by_case.items():
        if within_v is not None and round(min(margins.values()) - (rule_v + within_v), 9) < 0:
            chosen.add(case)
    return sorted(chosen, key=lambda case: (min(margins_by_case[case].values()), label_of(case)))


def binding_words(margins_by_case: dict, within_v: float = BINDING_V) -> list[str]:
    """Every margin within `within_v` of the least, least first, as words."""
    _, _, least = least_margin(margins_by_case)
    close = [(value, label_of(case), device) for case, margins in margins_by_case.items()
             for device, value in margins.items() if value <= least + within_v]
    return [f"{device} at {label} {value * 1e3:.2f} mV" for value, label, device in sorted(close)[:BINDING_SHOWN]]


def least_words(margins_by_case: dict) -> str:
    case, device, value = least_margin(margins_by_case)
    return f"{value * 1e3:.2f} mV ({device}, {label_of(case)})"


def search_error(message: str, margins_by_case: dict, rounds: list[dict]) -> SizingError:
    text = f"headroom search: {message}; least margin {least_words(margins_by_case)}; binding: " \
           + "; ".join(binding_words(margins_by_case))
    return failed(text, {"headroom_search": rounds})


LIMITS = "limits"


def converge(evaluate: Evaluate, start: dict[str, float], cases: list, geometry: Geometry,
             settings: Settings = SETTINGS, search_from: list | None = None, limits: Limits | None = None,
             log=print) -> Converged:
    """The knobs at which every case holds the rule, by a trust-region search on linearised margins.

    The cases of `search_from` (every case if not given) are judged at the
    start, and the ones that bind are searched. A round solves the linear
    program inside the trust region and simulates the step on the searched
    cases. A step that lowers their least margin is undone and the trust
    region halved. Once the searched cases hold the rule, the knob named by
    `settings.narrow` is taken down as far as the linearised margins keep the
    rule, step by simulated step. Then every case is judged, and any that
    misses joins the search. The search stops with a SizingError when the
    linear program promises nothing more below the rule, when a step moves no
    drawn size by the grid, or after `most_rounds` simulated steps.

    Each slack of `limits`, in volts and worked out without simulation, is
    searched as a margin of the rule plus the slack, so a slack under zero is
    raised like a margin under the rule and none ends under zero.
    """
    knobs = list(settings.steps)
    values = dict(start)
    for knob in knobs:
        low, high = settings.bounds[knob]
        if knob not in values or not (low <= values[knob] <= high):
            raise SizingError(f"headroom search: start {knob} = {values.get(knob)!r} is outside {low:g} to {high:g}")
    rule = settings.rule_v
    cases = list(cases)

    def limited(point) -> dict[str, float]:
        return {} if limits is None else {name: rule + slack for name, slack in limits(point).items()}

    def with_limits(margins_by_case: dict, point) -> dict:
        extra = limited(point)
        return {**margins_by_case, LIMITS: extra} if extra else dict(margins_by_case)

    def limit_rows(point) -> tuple[list[float], list[list[float]]]:
        here = limited(point)
        base, rows = [], []
        for name, value in here.items():
            row = []
            for knob in knobs:
                moved = dict(point)
                moved[knob] += settings.steps[knob] * DIFFERENCE_FLOOR
                row.append((limited(moved)[name] - value) / (settings.steps[knob] * DIFFERENCE_FLOOR))
            base.append(value)
            rows.append(row)
        return base, rows

    first = list(search_from) if search_from is not None else cases
    judged = dict(evaluate([values], first, "judge")[0])
    rounds: list[dict] = [{"judged": len(first), "least_v": least_margin(with_limits(margins_of(judged), values))[2],
                           "knobs": dict(values)}]
    log(f"headroom search: start, least margin {least_words(with_limits(margins_of(judged), values))}")

    searched = searched_cases(margins_of(judged), rule, within_v=None)
    current = {case: judged[case] for case in searched}
    model = Model(knobs, settings.steps)
    narrowing = False
    scale, steps_taken, undone_in_row = 1.0, 0, 0

    def trust_bounds():
        bounds, reach = [], {}
        for knob in knobs:
            reach[knob] = scale * settings.trust_steps * abs(settings.steps[knob])
            low = max(settings.bounds[knob][0], values[knob] - reach[knob])
            high = min(settings.bounds[knob][1], values[knob] + reach[knob])
            bounds.append((low - values[knob], high - values[knob]))
        return bounds, reach

    def linear():
        base, rows = model.linear(current, searched)
        extra_base, extra_rows = limit_rows(values)
        return base + extra_base, rows + extra_rows

    while True:
        here = with_limits(margins_of(current), values)
        least = least_margin(here)[2]
        if not narrowing and round(least, 9) >= rule:
            narrowing = settings.narrow is not None
            if narrowing:
                log(f"headroom search: the searched cases hold, {settings.narrow} is narrowed")
                scale = 1.0
        offsets = None
        if not model.rows and (narrowing or round(least, 9) < rule):
            model.difference(evaluate, values, current, searched, 1.0)
        if narrowing:
            base, rows = linear()
            bounds, reach = trust_bounds()
            index = knobs.index(settings.narrow)
            offsets = least_knob(base, rows, bounds, index, rule + settings.narrow_guard_v)
            sizes = geometry(values)
            # narrowing ends at its least step, at the knob's bound or at the round count, never in an error
            if (offsets is None or -offsets[index] < settings.narrow_least
                    or -offsets[index] * sizes[settings.narrow] < settings.grid_um
                    or steps_taken == settings.most_rounds):
                offsets = None
                narrowing = False
            else:
                predicted = min(b + sum(g * o for g, o in zip(row, offsets)) for b, row in zip(base, rows))
        if offsets is None and round(least, 9) >= rule:
            rest = [case for case in cases if case not in current]
            judged = dict(current)
            if rest:
                judged.update(evaluate([values], rest, "judge")[0])
            every = with_limits(margins_of(judged), values)
            rounds.append({"judged": len(rest), "least_v": least_margin(every)[2], "knobs": dict(values)})
            if headroom_met(every, rule):
                log(f"headroom search: every case holds, least margin {least_words(every)}")
                return Converged(values, judged, rounds, searched)
            joined = searched_cases(margins_of({case: judged[case] for case in rest}), rule, per_device=0)
            rounds[-1]["joined"] = [label_of(case) for case in joined]
            log(f"headroom search: {', '.join(label_of(case) for case in joined)} join the search")
            searched = searched + joined
            current = {case: judged[case] for case in searched}
            model.difference(evaluate, values, current, joined, max(scale, DIFFERENCE_FLOOR))
            continue

        if offsets is None:
            base, rows = linear()
            bounds, reach = trust_bounds()
            offsets, predicted = most_least_margin(base, rows, bounds)
            # the trust region, not a knob's own bound, holds the step back
            trusted = any(abs(abs(offset) - reach[knob]) <= 1e-9 * max(reach[knob], 1e-12)
                          and settings.bounds[knob][0] < values[knob] + offset < settings.bounds[knob][1]
                          for knob, offset in zip(knobs, offsets))
            if predicted - least < settings.stall_v and not trusted:
                raise search_error(f"the knobs give no more than {predicted * 1e3:.2f} mV, under the "
                                   f"{rule * 1e3:.0f} mV rule", here, rounds)
            sizes = geometry(values)
            moved_um = max(abs(offset) * sizes[knob] for knob, offset in zip(knobs, offsets))
            if moved_um < settings.grid_um:
                raise search_error(f"the step fell under the {settings.grid_um * 1e3:g} nm grid with cases trading "
                                   f"below the {rule * 1e3:.0f} mV rule", here, rounds)
        if steps_taken == settings.most_rounds:
            raise search_error(f"gave up after {settings.most_rounds} rounds", here, rounds)

        trial = {knob: values[knob] + offset for knob, offset in zip(knobs, offsets)}
        trial_results = dict(evaluate([trial], searched, "trial")[0])
        steps_taken += 1
        falls = [case for case, result in trial_results.items() if "false" in result]
        if falls:
            # a step that lands on a false point is undone, since none of its margins can be read
            rounds.append({"least_v": least, "predicted_v": predicted, "scale": scale, "searched": len(searched),
                           "knobs": dict(trial), "false": f"{label_of(falls[0])}: {trial_results[falls[0]]['false']}",
                           "undone": True, **({"narrowing": settings.narrow} if narrowing else {})})
            log(f"headroom search: the step at scale {scale:g} lands on a false point at {label_of(falls[0])}, undone")
            scale /= 2.0
            continue
        reached = least_margin(with_limits(margins_of(trial_results), trial))[2]
        record = {"least_v": least, "predicted_v": predicted, "reached_v": reached, "scale": scale,
                  "searched": len(searched), "knobs": dict(trial)}
        if narrowing:
            record["narrowing"] = settings.narrow
        rounds.append(record)
        log(f"headroom search: {least * 1e3:.2f} mV, {predicted * 1e3:.2f} mV predicted, "
            f"{reached * 1e3:.2f} mV reached at scale {scale:g}" + (f", {settings.narrow} narrowed" if narrowing else ""))
        model.update(offsets, current, trial_results)
        lowered = round(reached, 9) < rule if narrowing else round(reached, 12) < round(least, 12)
        if lowered:
            record["undone"] = True
            scale /= 2.0
            undone_in_row += 1
            if undone_in_row == 2:
                model.difference(evaluate, values, current, searched, max(scale, DIFFERENCE_FLOOR))
                undone_in_row = 0
            continue

        undone_in_row = 0
        gain = (reached - least) / (predicted - least) if predicted > least else 1.0
        values, current = trial, trial_results
        if narrowing:
            if round(reached, 9) >= rule + settings.narrow_guard_v:
                scale = min(1.0, scale * 2.0)
        else:
            if gain < 0.25:
                scale /= 2.0
            elif gain > 0.75 and trusted:
                scale = min(1.0, scale * 2.0)


def _drop_margins(draft: Draft, core: BiasCore, sigma_scale: float) -> dict[str, Callable[[float], float]]:
    """The least margin of each bias drop's devices over the process corners, as a function of the drop.

    Tables are taken with the source on the bulk, so a device whose source
    sits at V has its gate-source voltage raised by (n - 1) V, with n from the
    table's gm/ID in weak inversion. A bias diode over its resistor rises by
    the same law as the cascode it biases, so the cascode's source sits at the
    drop plus the diodes' difference over n.
    """
    loop = draft.loop
    ntab, ptab = loop.nmos_table, loop.pmos_table
    bottom = tables.densities()[0]

    def slope(table: tables.Table, process: str, temp: float, l: float) -> float:
        thermal = BOLTZMANN_V_PER_K * (temp + 273.15)
        return 1.0 / (table.lookup(process, temp, l, bottom).gm_id * thermal)

    nmos_sides, pmos_sides = [], []
    for process in PROCESSES:
        for temp in TEMPS:
            current = loop.current * ptat(temp, 1.0)
            share = current / loop.current

            def point(table, device, amps, process=process, temp=temp):
                return table.lookup(process, temp, device.l, amps / device.w)

            m1, m2 = point(ntab, core.nmos, current), point(ntab, core.nmos, current / core.k)
            ncas, nbias = point(ntab, core.ncas, current), point(ntab, core.nbias, current)
            ir = m1.vgs - m2.vgs
            n_n = slope(ntab, process, temp, core.ncas.l)
            pmos, pcas, pdiode = point(ptab, core.pmos, current), point(ptab, core.pcas, current), point(ptab, core.pdiode, current)
            n_p = slope(ptab, process, temp, core.pcas.l)
            copies = [(point(ptab, core.copy, current * scale), point(ptab, core.copy_cascode, current * scale))
                      for scale in (1.0, sigma_scale)]

            def nmos_side(drop, m1=m1, m2=m2, ncas=ncas, nbias=nbias, ir=ir, n_n=n_n, pmos=pmos, share=share):
                d1 = drop * share + (nbias.vgs - ncas.vgs) / n_n
                d2 = d1 + ir
                return min(d1 - m1.vdsat, m1.vgs - d1 - ncas.vdsat, d2 - ir - m2.vdsat,
                           VDD_LOW - pmos.vgs - d2 - ncas.vdsat)

            def pmos_side(drop, m1=m1, pmos=pmos, pcas=pcas, pdiode=pdiode, n_p=n_p, copies=copies, share=share):
                u = drop * share + (pdiode.vgs - pcas.vgs) / n_p
                margins = [u - pmos.vdsat, VDD_LOW - u - m1.vgs - pcas.vdsat, pmos.vgs - u - pcas.vdsat]
                for copy, cascode in copies:
                    margins.append(drop * share + (pdiode.vgs - cascode.vgs) / n_p - copy.vdsat)
                return min(margins)

            nmos_sides.append(nmos_side)
            pmos_sides.append(pmos_side)
    return {"rb": lambda drop: min(side(drop) for side in nmos_sides),
            "rp": lambda drop: min(side(drop) for side in pmos_sides)}


def _array_drop(draft: Draft) -> float:
    """The array cascode's bias drop that splits the output compliance evenly at sf, -40 C, 1.08 V.

    The array's diodes and cascodes are alike and carry alike currents, and
    the diodes' sources sit on the drop, so the unit's drain sits at the drop
    whatever the body effect. The load's gate-source voltage comes from the
    table at the load's size, and the unit's and cascode's saturation
    voltages from the array's own bench.
    """
    process, temp = "sf", TEMPS[0]
    loop, array = draft.loop, draft.array
    current = loop.current * ptat(temp, 1.0)
    load = loop.pmos_table.lookup(process, temp, LOAD_L, current / LOAD_W)
    predicted = array.predicted
    drain = (VDD_LOW - load.vgs + predicted["unit_vdsat_cold_v"] - predicted["cascode_vdsat_cold_v"]) / 2.0
    return drain / (current / loop.current)


def predicted_start(draft: Draft, core: BiasCore, sigma_scale: float, bounds=KNOB_BOUNDS) -> tuple[dict, dict]:
    """The knobs as the gm/ID tables predict them: each bias drop where its devices' least margin peaks.

    The widths start as the loop sized them from the tables, and the array
    cascode at its own length. Returns the knobs and the predicted least
    margin of each drop.
    """
    sides = _drop_margins(draft, core, sigma_scale)
    values = {"pmos": 0.0, "pcas": 0.0, "ncas": 0.0, "casc": draft.array.cascode.l}
    record = {}
    for knob, margin in sides.items():
        low, high = bounds[knob]
        drops = [low + index * 1e-3 for index in range(int(round((high - low) / 1e-3)) + 1)]
        best = max(drops, key=margin)
        values[knob] = round(best, 3)
        record[knob] = {"drop_v": values[knob], "least_margin_v": margin(best)}
    low, high = bounds["rn"]
    values["rn"] = round(min(max(_array_drop(draft), low), high), 3)
    record["rn"] = {"drop_v": values["rn"]}
    return values, record


class Margins:
    """The evaluate of the search: operating points of the tree at knob points, one deck a case and point."""

    def __init__(self, runner: TreeRunner, draft: Draft, core: BiasCore, budget: Budget, kit: Kit):
        self.runner, self.draft, self.core, self.budget, self.kit = runner, draft, core, budget, kit
        self.decks = {"judge": 0, "gradient": 0, "trial": 0}

    def sized(self, values: dict[str, float]) -> BiasCore:
        return self.draft.with_knobs(self.core, values)

    def variant(self, tag: str, core: BiasCore) -> tuple[str, BiasTree, float]:
        tree = self.draft.tree_of(core)
        check_bins(self.kit, [*core_devices(core), tree.array.cascode])
        sigma_pct, _, _ = common_sigma(core, self.budget)
        return tag, tree, 1.0 + 3.0 * sigma_pct / 100.0

    def cores(self, cores: list[BiasCore], cases: list[HeadCase], purpose: str) -> list[dict]:
        variants = [self.variant(f"v{index}", core) for index, core in enumerate(cores)]
        self.decks[purpose] = self.decks.get(purpose, 0) + len(variants) * len(cases)
        # a step or a difference may land where only a false point is found; every judged case must settle
        return case_runs(self.runner, variants, list(cases), false_ok=purpose != "judge")

    def __call__(self, points, cases, purpose):
        return self.cores([self.sized(point) for point in points], cases, purpose)

    def geometry(self, values: dict[str, float]) -> dict[str, float]:
        return self.draft.knob_sizes(self.core, values)

    def limits(self, values: dict[str, float]) -> dict[str, float]:
        """The common-current sigma's slack to its target, as volts of margin: the PMOS width moves it."""
        sigma_pct, _, _ = common_sigma(self.sized(values), self.budget)
        return {"common_sigma": (SIGMA_TARGET_PCT - sigma_pct) * SIGMA_V_PER_PCT}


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
    record: dict


def size_headroom(kit: Kit, runner: TreeRunner, draft: Draft, core: BiasCore, budget: Budget,
                  settings: Settings = SETTINGS, log=print) -> Headroom:
    """Search the knobs until every main device keeps its saturation voltage and the rule in every case.

    The search starts on the cases with the array fed 3 sigma high. There the
    core's own margins are those of the nominal feed and every copy and
    array margin is smaller, so the nominal-feed cases join only through the
    judgement of every case at the end.
    """
    sigma_pct, _, _ = common_sigma(core, budget)
    start, prediction = predicted_start(draft, core, 1.0 + 3.0 * sigma_pct / 100.0, settings.bounds)
    start["copy"] = math.log(COPY_CASCODE_RATIO)
    log("headroom search: start from the tables, " + ", ".join(f"{knob} {value:g}" for knob, value in start.items()))
    margins = Margins(runner, draft, core, budget, kit)
    fed_high = [case for case in JUDGED_CASES if "x" in case.mode]
    converged = converge(margins, start, list(JUDGED_CASES), margins.geometry, settings, search_from=fed_high,
                         limits=margins.limits, log=log)
    sized, results = margins.sized(converged.values), converged.judged
    tree = draft.tree_of(sized)

    judged = margins_of(results)
    case, device, value = least_margin(judged)
    sigma_pct, sigma_corner, parts = common_sigma(sized, budget)
    judgement = {"least_margin_v": value, "device": device, "case": label_of(case), "rule_v": settings.rule_v,
                 "cases": len(judged), "by_case": {label_of(name): worst(m, "min") for name, m in judged.items()},
                 "copy_cascode_um": sized.copy_cascode.w}
    nominal = {name: m for name, m in judged.items() if name.corner.res == "nom"}
    nominal_case, nominal_device, nominal_value = least_margin(nominal)
    judgement["nominal_resistors"] = {"least_margin_v": nominal_value, "device": nominal_device,
                                      "case": label_of(nominal_case)}
    judgement["crossings_met"] = headroom_met(judged, settings.rule_v)
    sense = {label_of(name): result["vsn_v"] for name, result in results.items()}
    sense_case, sense_v = worst(sense, "max")
    log(f"least headroom margin {value * 1e3:.1f} mV ({device}, {label_of(case)}); sense node at most {sense_v * 1e3:.1f} mV")
    if len(judged) != len(JUDGED_CASES) or not headroom_met(judged, settings.rule_v):
        raise failed(f"least margin {least_words(judged)} over {len(judged)} cases is under "
                     f"{settings.rule_v * 1e3:.0f} mV", {"headroom_search": converged.rounds, "headroom": judgement})
    if sense_v > SENSE_OFF_V:
        raise SizingError(f"sense node sits at {sense_v:.3f} V ({sense_case}) with the core running")
    record = {"prediction": prediction, "start": start, "searched": [label_of(case) for case in converged.searched],
              "rounds_simulated": sum(1 for entry in converged.rounds if "predicted_v" in entry),
              "decks": dict(margins.decks), "reruns": runner.reruns}
    return Headroom(sized, tree, converged.values, sigma_pct, sigma_corner, parts, converged.rounds, judgement,
                    {"sense_node_max_v": sense_v, "sense_node_max_at": sense_case, "off_limit_v": SENSE_OFF_V}, record)
