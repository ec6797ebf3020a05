import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..blocks import MirrorArray
from ..devices import Mosfet
from ..pdk import KitError
from .common import HEADROOM_V, NOMINAL, SizingError, worst

DEVICE = "nfet_01v8_lvt"
COLD = ("sf", -40.0)
COMPLIANCE_CORNER = "sf, -40 C, 1.08 V, load node 0.32 V"

# the load node falls to 0.32 V at sf, -40 C, 1.08 V, and the cascode bias
# holds the unit's drain near 0.2 V
UNIT_DRAIN_V = 0.2
LOAD_NODE_V = 0.32

# at tt, 27 C, 1.2 V the load node sits near 0.7 V, so gm/ID for the sigma is
# taken with the unit well in saturation; at 0.2 V it would read 5 % low
NOMINAL_DRAIN_V = 0.3
NOMINAL_LOAD_V = 0.7
BIAS = {NOMINAL: (NOMINAL_DRAIN_V, NOMINAL_LOAD_V), COLD: (UNIT_DRAIN_V, LOAD_NODE_V)}
CASCODE_L = 0.5

LENGTHS = tuple(float(length) for length in range(4, 19))
MIN_SEGMENT_W = 0.42
GRID_STEPS_PER_UM = 100
TABLE_SEGMENT_WIDTHS = (0.42, 0.55, 0.70, 0.85, 1.05, 1.30, 1.60, 2.00, 2.50, 3.20, 4.20, 5.50, 7.00)
BRACKET_STEPS = 3
MAX_ROUNDS = 4
AREA_TIE = 0.02
SERVO_TOLERANCE = 1e-3


def pelgrom_pair_sigma_pct(gm_id: float, a_vt: float, w: float, l: float) -> float:
    if w <= 0 or l <= 0:
        raise ValueError(f"device area must be positive, got W {w} L {l}")
    return math.sqrt(2.0) * gm_id * a_vt / math.sqrt(w * l) * 100.0


def compliance_margins(
    vdsat_unit: float,
    vdsat_cascode: float,
    *,
    drain_v: float = UNIT_DRAIN_V,
    load_v: float = LOAD_NODE_V,
) -> dict[str, float]:
    return {
        "unit": drain_v - vdsat_unit,
        "cascode": (load_v - drain_v) - vdsat_cascode,
    }


def meets_headroom(margins: dict[str, float], rule_v: float = HEADROOM_V) -> bool:
    _, least = worst(margins, "min")
    # rounding keeps a margin of exactly the rule from failing on float noise
    return round(least, 9) >= rule_v


def pick_smallest(rows: list[dict], tie: float = AREA_TIE) -> dict:
    """Smallest area, with near-ties going to the shorter device."""
    if not rows:
        raise ValueError("no candidates to pick from")
    least = min(row["area"] for row in rows)
    close = [row for row in rows if row["area"] <= least * (1.0 + tie)]
    return min(close, key=lambda row: (row["l"], row["area"]))


@dataclass(frozen=True)
class OperatingPoint:
    gm_id: float
    vdsat: float
    current: float


def _width(steps: int) -> float:
    return round(steps / GRID_STEPS_PER_UM, 2)


def _steps(width: float) -> int:
    return int(round(width * GRID_STEPS_PER_UM))


class UnitBench:
    """Operating points of candidate output units and the cascode at tt 27 C and sf -40 C."""

    def __init__(self, kit, *, segments: int, cascode_l: float, iref: float):
        self.kit = kit
        self.segments = segments
        self.cascode_l = cascode_l
        self.iref = iref
        self.points: dict[tuple[int, float], dict[str, OperatingPoint]] = {}
        self.cascode_points: dict[tuple[int, float], dict[str, OperatingPoint]] = {}
        self.runs = 0

    def fits(self, steps: int, length: float) -> bool:
        try:
            self.kit.check_size(DEVICE, _width(steps), length)
            self.kit.check_size(DEVICE, _width(steps), self.cascode_l)
        except KitError:
            return False
        return True

    def evaluate(self, candidates) -> None:
        fresh = sorted({key for key in candidates if key not in self.points})
        if not fresh:
            return
        # the two corner decks run side by side, one ngspice thread each
        corners = (NOMINAL, COLD)
        decks = [self._deck(corner, fresh) for corner in corners]
        folder = Path(tempfile.mkdtemp(prefix="aqueduct-unit-"))
        runs = spice.run_many([text for text, _ in decks], folder=folder, jobs=len(corners),
                              expect_each=[names for _, names in decks])
        shutil.rmtree(folder, ignore_errors=True)
        results = {corner: self._read(run.figures, corner, fresh) for corner, run in zip(corners, runs)}
        self.runs += len(results)
        for index, key in enumerate(fresh):
            self.points[key] = {corner[0]: results[corner][0][index] for corner in (NOMINAL, COLD)}
            self.cascode_points[key] = {corner[0]: results[corner][1][index] for corner in (NOMINAL, COLD)}

    def _deck(self, corner, candidates) -> tuple[str, list[str]]:
        section, temp_c = corner
        drain_v, load_v = BIAS[corner]
        model = "sky130_fd_pr__" + DEVICE
        lines = [
            f"* mirror output unit bench, {section} {temp_c:g} C",
            *spice.continuous_lines(self.kit, section),
            f".temp {temp_c:g}",
        ]

        # every unit has its drain held at the corner's drain voltage, and a
        # CCCS from the drain source servos its gate until it carries the
        # reference current; this sets the current exactly with no high-gain
        # loop for Newton to fight. Its cascode segments, as wide as the unit's
        # segments, get the same servo between that voltage and the load node.
        for index, (steps, length) in enumerate(candidates):
            lines.append(f"vd{index} ud{index} 0 {drain_v}")
            for segment in range(self.segments):
                lines.append(
                    f"xu{index}s{segment} ud{index} ug{index} 0 0 {model} w={_width(steps):.2f} l={length:g}"
                )
            lines.append(f"ib{index} 0 ug{index} {self.iref:g}")
            lines.append(f"fb{index} ug{index} 0 vd{index} -1")
            lines.append(f"vcs{index} cs{index} 0 {drain_v}")
            lines.append(f"vcd{index} cd{index} 0 {load_v}")
            for segment in range(self.segments):
                lines.append(
                    f"xc{index}s{segment} cd{index} cg{index} cs{index} 0 {model} w={_width(steps):.2f} l={self.cascode_l:g}"
                )
            lines.append(f"icb{index} 0 cg{index} {self.iref:g}")
            lines.append(f"fcb{index} cg{index} 0 vcd{index} -1")

        lines += [".control", "op"]
        expect = []
        for index in range(len(candidates)):
            names = []
            for prefix, source in (("u", "vd"), ("c", "vcd")):
                names.append(f"{prefix}{index}_i")
                lines.append(f"let {prefix}{index}_i = -i({source}{index})")
                for segment in range(self.segments):
                    vector = f"@m.x{prefix}{index}s{segment}.m{model}"
                    for quantity in ("gm", "id", "vdsat"):
                        name = f"{prefix}{index}s{segment}_{quantity}"
                        lines.append(f"let {name} = {vector}[{quantity}]")
                        names.append(name)
            lines.append("print " + " ".join(names))
            expect += names
        lines += [".endc", ".end"]
        return "\n".join(lines), expect

    def _read(self, figures, corner, candidates) -> tuple[list[OperatingPoint], list[OperatingPoint]]:
        section = corner[0]

        def one(name):
            values = figures[name]
            if len(values) != 1:
                raise SizingError(f"figure {name} printed {len(values)} times at {section}")
            return values[0]

        def point(prefix: str) -> OperatingPoint:
            gm = sum(one(f"{prefix}s{segment}_gm") for segment in range(self.segments))
            current = sum(one(f"{prefix}s{segment}_id") for segment in range(self.segments))
            vdsat = max(one(f"{prefix}s{segment}_vdsat") for segment in range(self.segments))
            return OperatingPoint(gm / current, vdsat, current)

        points, cascodes = [], []
        for index, (steps, length) in enumerate(candidates):
            self._check_servo(one(f"u{index}_i"), f"unit W {_width(steps)} L {length:g} at {section}")
            self._check_servo(one(f"c{index}_i"), f"cascode of W {_width(steps)} at {section}")
            points.append(point(f"u{index}"))
            cascodes.append(point(f"c{index}"))
        return points, cascodes

    def _check_servo(self, current: float, what: str) -> None:
        if abs(current - self.iref) > SERVO_TOLERANCE * self.iref:
            raise SizingError(f"bias servo did not settle for {what}: {current:.4g} A")


class _Judge:
    def __init__(self, bench: UnitBench, a_vt: float, target_pct: float):
        self.bench = bench
        self.a_vt = a_vt
        self.target_pct = target_pct

    def figures(self, key) -> dict:
        steps, length = key
        unit_w = _width(steps) * self.bench.segments
        nominal = self.bench.points[key][NOMINAL[0]]
        cold = self.bench.points[key][COLD[0]]
        margins = compliance_margins(cold.vdsat, self.bench.cascode_points[key][COLD[0]].vdsat)
        sigma = pelgrom_pair_sigma_pct(nominal.gm_id, self.a_vt, unit_w, length)
        return {
            "key": key,
            "l": length,
            "unit_w": unit_w,
            "area": unit_w * length,
            "sigma_pct": sigma,
            "margins": margins,
            "passes": sigma <= self.target_pct and meets_headroom(margins),
        }

    def passes(self, key) -> bool:
        return self.figures(key)["passes"]


def _estimate(judge: _Judge, length: float, table_steps: list[int]) -> int | None:
    """First grid width that passes, interpolated in log W from the table."""
    bench = judge.bench
    steps = [s for s in table_steps if (s, length) in bench.points]
    if len(steps) < 2:
        return None
    log_w = np.log([_width(s) for s in steps])
    sigma = np.array([judge.figures((s, length))["sigma_pct"] for s in steps])
    vdsat = np.array([bench.points[(s, length)][COLD[0]].vdsat for s in steps])
    cascode = np.array([bench.cascode_points[(s, length)][COLD[0]].vdsat for s in steps])

    grid = np.arange(steps[0], steps[-1] + 1)
    log_grid = np.log(grid / GRID_STEPS_PER_UM)
    sigma_grid = np.interp(log_grid, log_w, sigma)
    vdsat_grid = np.interp(log_grid, log_w, vdsat)
    cascode_grid = np.interp(log_grid, log_w, cascode)
    for count, s, v, c in zip(grid, sigma_grid, vdsat_grid, cascode_grid):
        if s <= judge.target_pct and meets_headroom(compliance_margins(v, c)):
            return int(count)
    return None


def _resolve(judge: _Judge, length: float, floor: int) -> tuple[int | None, list[int]]:
    """Smallest passing width so far for one length, and the widths to run next."""
    evaluated = sorted(s for (s, l) in judge.bench.points if l == length)
    passing = [s for s in evaluated if judge.passes((s, length))]
    if not passing:
        return None, []
    best = passing[0]
    below = best - 1
    if best == floor or (below in evaluated and not judge.passes((below, length))):
        return best, []
    failing = [s for s in evaluated if s < best]
    low = failing[-1] if failing else max(floor, best - 2 * BRACKET_STEPS - 1) - 1
    count = 2 * BRACKET_STEPS + 1
    gap = best - low
    if gap - 1 <= count:
        probe = list(range(low + 1, best))
    else:
        probe = sorted({low + round(gap * k / (count + 1)) for k in range(1, count + 1)})
    return best, [s for s in probe if s >= floor and s not in evaluated]


def size_mirror_array(
    kit,
    *,
    target_pct: float = 1.3,
    limit_pct: float = 2.0,
    segments: int = 2,
    outputs: int = 8,
    iref_ua: float = 1.0,
    cascode_l: float = CASCODE_L,
    lengths: tuple[float, ...] = LENGTHS,
) -> MirrorArray:
    """Smallest output unit meeting the sigma target and the compliance margin.

    The cascode is drawn in the same diffusion as each unit segment, so it
    has the segment's width and a length of its own.
    """
    if target_pct > limit_pct:
        raise SizingError(f"target {target_pct} % is looser than the limit {limit_pct} %")
    if segments < 1:
        raise SizingError("a unit needs at least one segment")

    a_vt = kit.mismatch[DEVICE]
    try:
        kit.check_size(DEVICE, MIN_SEGMENT_W, cascode_l)
    except KitError as error:
        raise SizingError(f"cascode length {cascode_l} is outside the kit: {error}") from None
    bench = UnitBench(kit, segments=segments, cascode_l=float(cascode_l), iref=iref_ua * 1e-6)
    judge = _Judge(bench, a_vt, target_pct)
    floor = _steps(MIN_SEGMENT_W)

    # coarse table at every length
    table_steps = [_steps(w) for w in TABLE_SEGMENT_WIDTHS]
    table = [(s, l) for l in lengths for s in table_steps if bench.fits(s, l)]
    if not table:
        raise SizingError("no candidate size lies inside the kit's bins")
    bench.evaluate(table)

    # grid brackets around each estimate until the first passing width is pinned
    pending = {}
    for length in lengths:
        estimate = _estimate(judge, length, table_steps)
        if estimate is None:
            continue
        bracket = range(estimate - BRACKET_STEPS, estimate + BRACKET_STEPS + 1)
        pending[length] = [s for s in bracket if s >= floor]
    chosen = {}
    for _ in range(MAX_ROUNDS):
        batch = [(s, l) for l, widths in pending.items() for s in widths if bench.fits(s, l)]
        bench.evaluate(batch)
        following = {}
        for length in pending:
            best, probe = _resolve(judge, length, floor)
            probe = [s for s in probe if bench.fits(s, length)]
            if probe:
                following[length] = probe
            elif best is not None:
                chosen[length] = best
        pending = following
        if not pending:
            break

    # a length left open after the last round keeps its smallest simulated pass
    for length in pending:
        passing = sorted(s for (s, l) in bench.points if l == length and judge.passes((s, l)))
        if passing:
            chosen[length] = passing[0]

    if not chosen:
        raise SizingError(_no_pass_message(judge, target_pct))

    rows = [judge.figures((steps, length)) for length, steps in chosen.items()]
    pick = pick_smallest(rows)
    if not pick["passes"]:
        raise SizingError(f"chosen unit fails its own check: {pick}")

    steps, length = pick["key"]
    nominal = bench.points[pick["key"]][NOMINAL[0]]
    cold = bench.points[pick["key"]][COLD[0]]
    cascode_nominal = bench.cascode_points[pick["key"]][NOMINAL[0]]
    cascode_cold = bench.cascode_points[pick["key"]][COLD[0]]
    margins = pick["margins"]
    _, least = worst(margins, "min")
    predicted = {
        "sigma_pct": pick["sigma_pct"],
        "target_pct": float(target_pct),
        "limit_pct": float(limit_pct),
        "a_vt_v_um": float(a_vt),
        "unit_w_um": pick["unit_w"],
        "unit_l_um": length,
        "unit_area_um2": pick["area"],
        "gm_id": nominal.gm_id,
        "vdsat_v": nominal.vdsat,
        "cascode_gm_id": cascode_nominal.gm_id,
        "cascode_vdsat_v": cascode_nominal.vdsat,
        "unit_vdsat_cold_v": cold.vdsat,
        "cascode_vdsat_cold_v": cascode_cold.vdsat,
        "compliance_margin_v": least,
        "unit_margin_v": margins["unit"],
        "cascode_margin_v": margins["cascode"],
        "compliance_corner": COMPLIANCE_CORNER,
        "unit_drain_v": UNIT_DRAIN_V,
        "gm_id_drain_v": NOMINAL_DRAIN_V,
        "candidates_run": len(bench.points),
        "spice_runs": bench.runs,
    }
    return MirrorArray(
        segment=Mosfet("unit", DEVICE, _width(steps), length),
        segments=segments,
        cascode=Mosfet("cascode", DEVICE, _width(steps), float(cascode_l)),
        outputs=outputs,
        iref_ua=iref_ua,
        predicted=predicted,
    )


def _no_pass_message(judge: _Judge, target_pct: float) -> str:
    rows = [judge.figures(key) for key in judge.bench.points]
    compliant = [row for row in rows if meets_headroom(row["margins"])]
    text = f"no output unit meets sigma <= {target_pct} % and {HEADROOM_V * 1e3:.0f} mV of compliance margin"
    if compliant:
        best = min(compliant, key=lambda row: row["sigma_pct"])
        text += (
            f"; lowest sigma with compliance is {best['sigma_pct']:.3f} % at W {best['unit_w']:.2f}"
            f" L {best['l']:g}"
        )
    else:
        best = max(rows, key=lambda row: worst(row["margins"], "min")[1])
        text += f"; best compliance margin is {worst(best['margins'], 'min')[1] * 1e3:.1f} mV"
    return text
