import math
from dataclasses import dataclass

import numpy as np

from ..blocks import BiasCore
from ..pdk import ResistorData
from .common import KELVIN, NOMINAL, TEMPS, TRIM, VDD_NOMINAL, WINDOW_UA, XHIGH, SizingError, ir_eff
from .draft import START_DROPS_V, Draft
from .runner import PROCESS_CORNERS, Case, Corner, TreeRunner, headroom_runs

# the trim's mismatch is not modelled by the kit and its junction grows with
# its length, so it carries at most 0.6 of R
TRIM_FRACTION_MAX = 0.6
TRIM_FRACTION_STEP = 0.05
SHORT_MARGIN = 0.03
MOST_SEGMENTS = 8
CALIBRATION_SCALES = (0.8, 0.9, 1.0, 1.1, 1.2)
CALIBRATION_ROUNDS = 2


@dataclass
class Trim:
    """The res_generic_nd fraction of R and the window spreads it gives, as modelled."""

    fraction: float
    card_spreads: dict[float, float]
    sim_spread: float


@dataclass
class Resistance:
    """R at tt 27 C, its active segment count and the core that carries them."""

    ohms: float
    segments: int
    core: BiasCore
    segment_cap: dict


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


def sim_trim_tc(data: ResistorData, temp: float) -> float:
    # ngspice applies the trim's card from its own tnom of 27 C
    card = data.cards[TRIM]
    delta = temp - NOMINAL[1]
    return 1 + card.tc1(data.sheets[TRIM].nominal) * delta + card.tc2 * delta**2


def choose_trim(data: ResistorData, log=print) -> Trim:
    """The trim fraction for the least window spread under the card's TC."""
    nd_tc = {temp: sim_trim_tc(data, temp) for temp in TEMPS}
    xhigh_card = {temp: data.card_tc(XHIGH, temp) / data.card_tc(XHIGH, NOMINAL[1]) for temp in TEMPS}
    corners = {
        "nom": (1.0, 1.0),
        "high": (1.0 + data.sheets[XHIGH].spread_high, 1.0 + data.sheets[TRIM].spread_high),
        "low": (1.0 + data.sheets[XHIGH].spread_low, 1.0 + data.sheets[TRIM].spread_low),
    }
    x, card_spreads = choose_trim_fraction(lambda f: card_spread(f, xhigh_card, nd_tc, corners))
    sim_spread = card_spread(x, {temp: 1.0 for temp in TEMPS}, nd_tc, corners)
    log(f"trim fraction {x:g}: model spread {card_spreads[x]:.3f} with the card's TC, {sim_spread:.3f} simulated")
    return Trim(x, card_spreads, sim_spread)


def size_resistance(runner: TreeRunner, draft: Draft, core: BiasCore, log=print) -> Resistance:
    """R from the table's estimate, scaled on the simulated current at tt 27 C, then cut into segments."""
    loop = draft.loop
    ohms = ir_eff(loop.nmos_table, *NOMINAL, loop.current, loop.w1, loop.k)[2] / loop.current
    core = draft.with_drops(draft.with_resistance(core, ohms, 1), START_DROPS_V)
    nominal = Corner(*NOMINAL)
    for _ in range(CALIBRATION_ROUNDS):
        cases = [Case(f"s{index}", draft.tree_of(draft.with_resistance(core, ohms * scale, 1)), VDD_NOMINAL)
                 for index, scale in enumerate(CALIBRATION_SCALES)]
        found = runner.run([(nominal, cases)])[nominal]
        currents = [np.mean(found[case.tag]["iout_ua"]) for case in cases]
        if not all(b < a for a, b in zip(currents, currents[1:])):
            raise SizingError(f"simulated current does not fall with R: {currents}")
        scale = float(np.interp(loop.current_ua, currents[::-1], CALIBRATION_SCALES[::-1]))
        ohms *= scale
    core = draft.with_resistance(core, ohms, 1)
    log(f"R {ohms / 1e3:.1f} kohm, x {draft.trim_fraction:g}")

    # the worst 85 C current over the process corners sets the segment cap
    found = headroom_runs(runner, [("c", draft.tree_of(core))], 1.0, PROCESS_CORNERS, modes=("s",))
    hot_currents = [max(by_case["cs"]["iout_ua"]) for corner, by_case in found.items() if corner.temp == TEMPS[1]]
    cap = segment_cap(max(hot_currents), draft.trim_fraction)
    segments = max(1, min(cap, MOST_SEGMENTS))
    record = {"i85_max_ua": max(hot_currents), "cap": cap, "segments": segments, "window_catches_short": cap >= 1}
    return Resistance(ohms, segments, draft.with_resistance(core, ohms, segments), record)
