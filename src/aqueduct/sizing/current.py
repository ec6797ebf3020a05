import math
from dataclasses import dataclass, field

from .. import tables
from ..blocks import MirrorArray
from ..pdk import Kit
from .common import (
    CASCODE_L, HEADROOM_V, NMOS, NMOS_L, PMOS, TEMPS, VDD_LOW, WINDOW_UA, SizingError, ir_eff, ptat, snap,
)
from .matching import SIGMA_TARGET_PCT

K_CHOICES = (4, 6, 8, 10, 12)
IR_MAX_V = 0.06
PMOS_LENGTHS = (1.0, 2.0, 4.0, 8.0, 16.0)
COLD = ("sf", TEMPS[0])
HOT = ("fs", TEMPS[1])
# the resistor's allowance in the sigma target, %
RESISTOR_SHARE_PCT = 0.3


@dataclass
class Loop:
    """The core current, K, M1 and the PMOS mirror, sized from their shares of the sigma target."""

    current_ua: float
    k: int
    w1: float
    wp: float
    lp: float
    unit_pct: float
    nmos_table: tables.Table = field(repr=False)
    pmos_table: tables.Table = field(repr=False)
    record: dict = field(default_factory=dict)

    @property
    def current(self) -> float:
        return self.current_ua * 1e-6


def ir_width(table, process: str, temp: float, current: float, k: int, most_v: float = None) -> float | None:
    """Narrowest M1 width, on a 2 % grid, whose loop drop IR stays within budget."""
    most_v = IR_MAX_V if most_v is None else most_v
    for step in range(400):
        w1 = 1.0 * 1.02**step
        if current / w1 > table.top_density(NMOS_L) or current / (k * w1) < tables.densities()[0]:
            continue
        if ir_eff(table, process, temp, current, w1, k)[2] <= most_v:
            return w1
    return None


def choose_loop(kit: Kit, device_tables: dict, array: MirrorArray, log=print) -> Loop:
    ntab, ptab = device_tables[NMOS], device_tables[PMOS]
    a_n, a_p = kit.mismatch[NMOS], kit.mismatch[PMOS]
    unit_area = array.segment.w * array.segments * array.segment.l
    unit_pct = array.predicted["gm_id"] * a_n / math.sqrt(unit_area) * 100.0

    # core current: the window's geometric centre at tt 27 C
    current_ua = round(math.sqrt(WINDOW_UA[0] * WINDOW_UA[1]), 2)
    current = current_ua * 1e-6

    # K and M1 from the NMOS pair's share of the sigma target, with IR inside
    # its headroom budget at the cold corner
    share = math.sqrt(max(SIGMA_TARGET_PCT**2 - unit_pct**2 - RESISTOR_SHARE_PCT**2, 0.0) / 2.0)
    cold_current = current * ptat(COLD[1], 1.0)
    options = {}
    for k in K_CHOICES:
        w1 = ir_width(ntab, *COLD, cold_current, k)
        if w1 is None:
            continue
        for _ in range(6):
            loop_drop, _, ir = ir_eff(ntab, *COLD, cold_current, w1, k)
            area = a_n**2 * (1 + 1 / k) / (share / 100.0 * loop_drop) ** 2
            w1 = max(area / NMOS_L, w1)
        options[k] = (w1 * NMOS_L * (1 + k), w1, ir)
    if not options:
        raise SizingError(f"no K keeps IR under {IR_MAX_V * 1e3:.0f} mV at {COLD[0]} {COLD[1]:g} C")
    least = min(value[0] for value in options.values())
    k = min(key for key, value in options.items() if value[0] <= least * 1.05)
    w1 = snap(options[k][1])
    record = {"k_options": {str(key): {"area_um2": value[0], "w1_um": value[1], "ir_cold_v": value[2]}
                            for key, value in options.items()}}
    log(f"K {k}, M1 {w1:g}/{NMOS_L:g}")

    # PMOS area from its share, its length from the headroom at the two ends of the VSG range
    loop_drop, gm_id_n, ir_cold = ir_eff(ntab, *COLD, current * ptat(COLD[1], 1.0), w1, k)
    headroom_rows = {}
    for l in PMOS_LENGTHS:
        w = 40.0
        for _ in range(4):
            gm_id_p = ptab.lookup(*COLD, l, current * ptat(COLD[1], 1.0) / w).gm_id
            area = 2 * (gm_id_p * a_p) ** 2 * (1 + 1 / (gm_id_n * loop_drop) ** 2) / (share / 100.0) ** 2
            w = area / l
        if w < l:
            continue
        i_cold, i_hot = current * ptat(COLD[1], 1.0), current * ptat(HOT[1], 1.0)
        vsg_cold = ptab.lookup(*COLD, l, i_cold / w).vgs
        hot_point = ptab.lookup(*HOT, l, i_hot / w)
        n_cold = ntab.lookup(*COLD, CASCODE_L, i_cold / w1)
        slack_hot = hot_point.vgs - 2 * (hot_point.vdsat + HEADROOM_V)
        slack_cold = VDD_LOW - vsg_cold - ir_cold - 2 * (n_cold.vdsat + HEADROOM_V)
        headroom_rows[l] = {"w": w, "area": area, "slack_hot_v": slack_hot, "slack_cold_v": slack_cold}
    if not headroom_rows:
        raise SizingError("no PMOS length gives a device wider than long")
    lp = max(headroom_rows, key=lambda l: min(headroom_rows[l]["slack_hot_v"], headroom_rows[l]["slack_cold_v"]))
    wp = snap(headroom_rows[lp]["w"])
    record["pmos_headroom_by_l"] = {f"{l:g}": row for l, row in headroom_rows.items()}
    log(f"PMOS {wp:g}/{lp:g}")
    return Loop(current_ua, k, w1, wp, lp, unit_pct, ntab, ptab, record)
