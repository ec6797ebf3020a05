from typing import Callable, Hashable

from .common import SizingError

# evaluate(points, cases, purpose) gives, for each knob point, each case's
# result with its "margins" by device; purpose is "judge", "gradient" or "trial"
Evaluate = Callable[[list[dict[str, float]], list[Hashable], str], list[dict]]


def label_of(case) -> str:
    return case.label if hasattr(case, "label") else str(case)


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


def least_knob(base: list[float], gradients: list[list[float]], bounds: list[tuple[float, float]], knob: int,
               floor_v: float) -> list[float] | None:
    """Offsets that lower knob `knob` furthest while every linearised margin keeps `floor_v`, or None."""
    from scipy.optimize import linprog

    if not base or len(base) != len(gradients) or any(len(row) != len(bounds) for row in gradients):
        raise ValueError("margins, gradients and bounds do not agree")
    cost = [0.0] * len(bounds)
    cost[knob] = 1.0
    rows = [[-g for g in row] for row in gradients]
    limits = [value - floor_v for value in base]
    result = linprog(cost, A_ub=rows, b_ub=limits, bounds=list(bounds), method="highs")
    if result.status == 2:
        return None
    if not result.success:
        raise SizingError(f"headroom narrowing failed: {result.message}")
    return [float(value) for value in result.x]


class Model:
    """Linearised margins of the searched cases at the accepted point.

    Differences are taken once for each case as it joins and again after two
    undone rounds in a row; every simulated step between them updates every
    row by Broyden's rule, in knob units of one step each.
    """

    def __init__(self, knobs: list[str], steps: dict[str, float]):
        self.knobs, self.steps = knobs, steps
        self.rows: dict = {}

    def difference(self, evaluate: Evaluate, values: dict, current: dict, cases: list, share: float) -> None:
        """Forward differences; a knob whose step lands on a false point is taken backwards instead."""
        signs = {knob: 1.0 for knob in self.knobs}

        def points(knobs):
            moved_points = []
            for knob in knobs:
                moved = dict(values)
                moved[knob] += signs[knob] * self.steps[knob] * share
                moved_points.append(moved)
            return moved_points

        moved_results = dict(zip(self.knobs, evaluate(points(self.knobs), cases, "gradient")))
        falls = [knob for knob, found in moved_results.items() if any("false" in found[case] for case in cases)]
        if falls:
            for knob in falls:
                signs[knob] = -1.0
            moved_results.update(zip(falls, evaluate(points(falls), cases, "gradient")))
            still = [knob for knob in falls if any("false" in moved_results[knob][case] for case in cases)]
            if still:
                case = next(case for case in cases if "false" in moved_results[still[0]][case])
                raise SizingError(f"headroom search: a step of {still[0]} either way lands on a false point at "
                                  f"{label_of(case)}: {moved_results[still[0]][case]['false']}")
        for case in cases:
            for device, value in current[case]["margins"].items():
                self.rows[(case, device)] = [
                    (moved_results[knob][case]["margins"][device] - value) / (signs[knob] * self.steps[knob] * share)
                    for knob in self.knobs
                ]

    def update(self, offsets: list[float], before: dict, after: dict) -> None:
        scaled = [offset / self.steps[knob] for knob, offset in zip(self.knobs, offsets)]
        norm = sum(value * value for value in scaled)
        if norm == 0.0:
            return
        for (case, device), row in self.rows.items():
            if case not in after:
                continue
            change = after[case]["margins"][device] - before[case]["margins"][device]
            miss = change - sum(g * o for g, o in zip(row, offsets))
            self.rows[(case, device)] = [g + miss * value / (norm * self.steps[knob])
                                         for g, value, knob in zip(row, scaled, self.knobs)]

    def linear(self, current: dict, cases: list) -> tuple[list[float], list[list[float]]]:
        labels = [(case, device) for case in cases for device in current[case]["margins"]]
        return [current[case]["margins"][device] for case, device in labels], [self.rows[label] for label in labels]
