import math
from dataclasses import dataclass

from .. import tables
from ..blocks import BiasCore
from ..pdk import Kit
from .common import NOMINAL, PROCESSES, TEMPS, WINDOW_UA, ResistorLine, ir_eff, ptat, tabled_length, worst

# common-current sigma target; the window leaves about 3 % once the card's TC
# and the resistor corners are in
SIGMA_TARGET_PCT = 3.0
SIGMA_CORNERS = tuple((process, temp) for process in PROCESSES for temp in TEMPS) + (NOMINAL,)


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


def resistor_sigma_pct(kit: Kit, core: BiasCore, line: ResistorLine, ohms: float) -> float:
    """Relative sigma of R from its res_xhigh_po segments' bodies and heads; the trim is not modelled."""
    segment_ohms = line.offset + line.slope * core.segment.l
    head_ohms = max(line.offset, 0.0) / 2
    body_ohms = segment_ohms - 2 * head_ohms
    body = kit.res_body / math.sqrt(core.segment.w * core.segment.l)
    head = kit.res_head / math.sqrt(core.segment.w)
    variance = core.segments * ((body_ohms * body) ** 2 + 2 * (head_ohms * head) ** 2)
    return 100.0 * math.sqrt(variance) / ohms


@dataclass(frozen=True)
class Budget:
    """What the common-current sigma is taken from, apart from the core's own devices."""

    current: float
    nmos_table: tables.Table
    pmos_table: tables.Table
    a_n: float
    a_p: float
    resistor_pct: float
    unit_pct: float


def common_sigma(core: BiasCore, budget: Budget) -> tuple[float, str, dict[str, float]]:
    """The common-current sigma at its worst tabled condition, that condition and its parts."""
    parts_by_corner = {}
    ptab = budget.pmos_table
    for process, temp in SIGMA_CORNERS:
        i_t = budget.current * ptat(temp, 1.0)
        ir_eff_t, gm_id_n_t, _ = ir_eff(budget.nmos_table, process, temp, i_t, core.nmos.w, core.k)
        gm_id_p_t = ptab.lookup(process, temp, tabled_length(ptab, core.pmos.l), i_t / core.pmos.w).gm_id
        parts_by_corner[f"{process} {temp:g}"] = sigma_parts(
            a_n=budget.a_n, a_p=budget.a_p, nmos_area=core.nmos.w * core.nmos.l, k=core.k,
            pmos_area=core.pmos.w * core.pmos.l, copy_area=core.pmos.w * core.pmos.l,
            ir_eff=ir_eff_t, gm_id_n=gm_id_n_t, gm_id_p=gm_id_p_t,
            resistor_pct=budget.resistor_pct, unit_pct=budget.unit_pct,
        )
    corner = max(parts_by_corner, key=lambda name: rss(parts_by_corner[name]))
    return rss(parts_by_corner[corner]), corner, parts_by_corner[corner]
