import math

import pytest

from aqueduct.sizing.common import SizingError
from aqueduct.sizing.headroom import Settings, converge, searched_cases

RULE = 0.05


class StandIn:
    """Margins as functions of the knobs, counted like decks, each case a dict of device margins."""

    def __init__(self, margins, cases):
        self.margins = margins
        self.cases = cases
        self.calls = []
        self.decks = 0

    def __call__(self, points, cases, purpose):
        self.calls.append((purpose, [dict(point) for point in points], list(cases)))
        self.decks += len(points) * len(cases)
        return [{case: {"margins": self.margins(case, point)} for case in cases} for point in points]


def settings(knobs, **changes):
    steps = {knob: 0.02 for knob in knobs}
    bounds = {knob: (-1.0, 1.0) for knob in knobs}
    return Settings(steps, bounds, **changes)


def flat(values):
    return {knob: 1.0 for knob in values}


def quiet(_):
    pass


# a known optimum

def smooth(case, point):
    x, y = point["x"], point["y"]
    if case == "cold":
        return {"m1": 0.035 + 0.4 * x - 2.0 * x * x, "m2": 0.09 - 0.3 * x + 0.1 * y}
    return {"m3": 0.035 + 0.2 * y - 1.0 * (y - 0.05) ** 2, "m4": 0.15 - 0.5 * y}


def test_search_reaches_a_known_optimum_within_the_count():
    # m1 peaks at 55 mV at x = 0.1 and m3 at 55 mV at y = 0.15, where m2 and m4 hold
    stand_in = StandIn(smooth, ["cold", "hot"])
    result = converge(stand_in, {"x": 0.0, "y": 0.0}, ["cold", "hot"], flat, settings("xy"), log=quiet)
    least = min(min(stand_in.margins(case, result.values).values()) for case in ("cold", "hot"))
    assert least >= RULE
    assert min(min(result.judged[case]["margins"].values()) for case in result.judged) >= RULE
    assert len(result.rounds) - 1 <= settings("xy").most_rounds
    assert stand_in.decks < 200


def test_search_ends_at_once_when_the_start_holds():
    stand_in = StandIn(lambda case, point: {"m1": 0.06}, ["a"])
    result = converge(stand_in, {"x": 0.0}, ["a"], flat, settings("x"), log=quiet)
    assert result.values == {"x": 0.0}
    assert [purpose for purpose, _, _ in stand_in.calls] == ["judge"]


# out of reach

def test_search_that_cannot_reach_the_rule_names_the_least_margin():
    def capped(case, point):
        return {"m1": 0.03 + 0.01 * math.tanh(point["x"]), "m2": 0.2}

    with pytest.raises(SizingError, match=r"least margin 3\d\.\d\d mV \(m1, a\)"):
        converge(StandIn(capped, ["a"]), {"x": 0.0}, ["a"], flat, settings("x"), log=quiet)


def test_search_gives_up_at_its_round_count_with_the_error():
    def slow(case, point):
        return {"m1": 0.0 + 0.01 * point["x"], "m2": 0.2}

    with pytest.raises(SizingError, match=r"gave up after 3 rounds; least margin"):
        converge(StandIn(slow, ["a"]), {"x": 0.0}, ["a"], flat, settings("x", most_rounds=3), log=quiet)


# a step that lowers the least margin is undone

class Scripted(StandIn):
    """Linear margins for differences; each trial's least margin comes from a script."""

    def __init__(self, script):
        super().__init__(lambda case, point: {"m1": 0.02 + point["x"], "m2": 0.5}, ["a"])
        self.script = list(script)

    def __call__(self, points, cases, purpose):
        found = super().__call__(points, cases, purpose)
        if purpose == "trial":
            found[0]["a"]["margins"]["m1"] = self.script.pop(0)
        return found


@pytest.mark.parametrize("script, undone", [
    ((0.045, 0.043, 0.06), [False, True, False]),
    ((0.043, 0.045, 0.06), [False, False, False]),
])
def test_only_the_lowering_round_is_undone(script, undone):
    stand_in = Scripted(script)
    result = converge(stand_in, {"x": 0.0}, ["a"], flat, settings("x"), log=quiet)
    rounds = [record for record in result.rounds if "reached_v" in record]
    assert [bool(record.get("undone")) for record in rounds] == undone
    # an undone round halves the trust scale; the next round starts from the point before it
    for before, after in zip(rounds, rounds[1:]):
        if before.get("undone"):
            assert after["scale"] == pytest.approx(before["scale"] / 2)
            assert after["least_v"] == pytest.approx(before["least_v"])
        else:
            assert after["least_v"] == pytest.approx(before["reached_v"])


# two cases trading below the rule

def test_cases_trading_below_the_rule_stop_at_the_grid_naming_both():
    # a kink at x = 0: forward differences promise a gain that every step loses
    def kinked(case, point):
        x = point["x"]
        if case == "cold":
            return {"m1": 0.045 + 0.5 * x - abs(x)}
        return {"m2": 0.045 - 0.5 * x - abs(x)}

    stand_in = StandIn(kinked, ["cold", "hot"])
    with pytest.raises(SizingError, match="under the 5 nm grid") as caught:
        converge(stand_in, {"x": 0.0}, ["cold", "hot"], flat, settings("x"), log=quiet)
    text = str(caught.value)
    assert "m1 at cold" in text and "m2 at hot" in text
    assert all(point["x"] == 0.0 for purpose, points, _ in stand_in.calls if purpose == "judge" for point in points)
    assert stand_in.decks < 100


# an unsearched case that misses joins the search

def test_a_missing_case_joins_the_search():
    def late(case, point):
        x = point["x"]
        if case == "near":
            return {"m1": 0.04 + 0.5 * x}
        if case == "far":
            return {"m2": 0.30 - 2.0 * x}
        return {"m3": 0.08 - 0.6 * x}

    stand_in = StandIn(late, ["near", "far", "late"])
    result = converge(stand_in, {"x": 0.0}, ["near", "far", "late"], flat, settings("x"), log=quiet)
    assert all(min(result.judged[case]["margins"].values()) >= RULE for case in result.judged)
    assert any(record.get("joined") == ["late"] for record in result.rounds) or "late" in result.searched


# the start

def test_start_outside_its_bounds_fails():
    with pytest.raises(SizingError, match="outside"):
        converge(StandIn(smooth, ["cold"]), {"x": 2.0, "y": 0.0}, ["cold"], flat, settings("xy"), log=quiet)


def test_start_missing_a_knob_fails():
    with pytest.raises(SizingError, match="start y"):
        converge(StandIn(smooth, ["cold"]), {"x": 0.0}, ["cold"], flat, settings("xy"), log=quiet)


# the searched cases

@pytest.mark.parametrize("reverse", [False, True])
def test_searched_cases_take_each_device_least_case_in_both_orders(reverse):
    margins = {"a": {"m1": 0.20, "m2": 0.09}, "b": {"m1": 0.08, "m2": 0.30}, "c": {"m1": 0.25, "m2": 0.31}}
    if reverse:
        margins = dict(reversed(list(margins.items())))
    assert searched_cases(margins) == ["b", "a"]


@pytest.mark.parametrize("value, joins", [(0.05099, True), (0.051, False)])
def test_searched_cases_just_around_the_rule_and_its_spare(value, joins):
    margins = {"a": {"m1": 0.04}, "b": {"m1": value}}
    assert ("b" in searched_cases(margins, per_device=1)) is joins


# the narrowed knob

def narrow_settings(**changes):
    return Settings({"x": 0.02, "w": 0.05}, {"x": (-1.0, 1.0), "w": (-1.0, 0.0)}, narrow="w", **changes)


def test_narrowed_knob_goes_as_low_as_the_rule_allows():
    # m1 falls with the narrowed knob and reaches the rule at w = -0.3
    def margins(case, point):
        return {"m1": 0.08 + 0.1 * point["w"], "m2": 0.048 + 0.2 * point["x"] - 2.0 * point["x"] ** 2}

    stand_in = StandIn(margins, ["a"])
    result = converge(stand_in, {"x": 0.0, "w": 0.0}, ["a"], flat, narrow_settings(), log=quiet)
    assert min(margins("a", result.values).values()) >= RULE
    assert -0.3 <= result.values["w"] < -0.28
    assert any(record.get("narrowing") == "w" for record in result.rounds)


def test_narrowing_that_misses_an_unsearched_case_is_taken_back():
    # only "late" feels the narrowed knob enough to miss; it is judged at the end and joins
    def margins(case, point):
        if case == "late":
            return {"m3": 0.09 + 0.2 * point["w"]}
        return {"m1": 0.06 + 0.01 * point["w"], "m2": 0.30}

    stand_in = StandIn(margins, ["a", "late"])
    result = converge(stand_in, {"x": 0.0, "w": 0.0}, ["a", "late"], flat, narrow_settings(), search_from=["a"],
                      log=quiet)
    assert min(margins("late", result.values).values()) >= RULE
    assert set(result.judged) == {"a", "late"}
    assert any(record.get("joined") == ["late"] for record in result.rounds)


def test_cases_left_out_of_the_start_are_judged_at_the_end():
    stand_in = StandIn(lambda case, point: {"m1": 0.06}, ["a", "b"])
    result = converge(stand_in, {"x": 0.0}, ["a", "b"], flat, settings("x"), search_from=["a"], log=quiet)
    assert set(result.judged) == {"a", "b"}
    assert [(purpose, cases) for purpose, _, cases in stand_in.calls] == [("judge", ["a"]), ("judge", ["b"])]


# limits worked out without simulation

def test_a_limit_stops_the_narrowing_before_the_rule_does():
    def margins(case, point):
        return {"m1": 0.08 + 0.1 * point["w"], "m2": 0.06}

    def limits(point):
        return {"sigma": point["w"] + 0.1}

    result = converge(StandIn(margins, ["a"]), {"x": 0.0, "w": 0.0}, ["a"], flat, narrow_settings(), limits=limits,
                      log=quiet)
    assert limits(result.values)["sigma"] >= 0
    assert result.values["w"] < -0.08


@pytest.mark.parametrize("slack, kept", [(-1e-6, False), (1e-6, True)])
def test_a_limit_just_broken_or_kept_at_the_start_of_a_raise(slack, kept):
    # the only way up moves x, which the limit forbids beyond its slack
    def margins(case, point):
        return {"m1": 0.04 + 0.1 * point["x"]}

    def limits(point):
        return {"cap": 0.1 + slack - point["x"]}

    stand_in = StandIn(margins, ["a"])
    if kept:
        result = converge(stand_in, {"x": 0.0}, ["a"], flat, settings("x"), limits=limits, log=quiet)
        assert result.values["x"] <= 0.1 + slack + 1e-12
    else:
        with pytest.raises(SizingError):
            converge(stand_in, {"x": 0.0}, ["a"], flat, settings("x"), limits=limits, log=quiet)


# false operating points

class Falling(StandIn):
    """A stand-in whose operating point is false wherever x passes a wall."""

    def __init__(self, margins, cases, wall):
        super().__init__(margins, cases)
        self.wall = wall

    def __call__(self, points, cases, purpose):
        found = super().__call__(points, cases, purpose)
        for point, results in zip(points, found):
            if point["x"] > self.wall:
                for case in cases:
                    results[case] = {"false": "node r1 at 3000 V"}
        return found


def test_a_step_onto_a_false_point_is_undone():
    # the linear program steps to x = 0.04, past the wall at 0.03; the halved step lands before it
    def margins(case, point):
        return {"m1": 0.046 + 0.5 * point["x"]}

    stand_in = Falling(margins, ["a"], wall=0.03)
    result = converge(stand_in, {"x": 0.0}, ["a"], flat, settings("x"), log=quiet)
    falls = [record for record in result.rounds if "false" in record]
    assert falls and all(record["undone"] for record in falls)
    assert result.values["x"] <= 0.03
    assert min(margins("a", result.values).values()) >= RULE


def test_a_difference_onto_a_false_point_is_taken_backwards():
    def margins(case, point):
        return {"m1": 0.04 - 0.5 * point["x"]}

    # the forward difference of 0.02 crosses the wall at 0.01; the backward one does not
    stand_in = Falling(margins, ["a"], wall=0.01)
    result = converge(stand_in, {"x": 0.0}, ["a"], flat, settings("x"), log=quiet)
    gradients = [points for purpose, points, _ in stand_in.calls if purpose == "gradient"]
    assert [point["x"] for point in gradients[0]] == [0.02]
    assert [point["x"] for point in gradients[1]] == [-0.02]
    assert min(margins("a", result.values).values()) >= RULE


def test_a_false_point_either_way_of_a_difference_fails():
    class Everywhere(StandIn):
        def __call__(self, points, cases, purpose):
            found = super().__call__(points, cases, purpose)
            if purpose == "gradient":
                for results in found:
                    for case in cases:
                        results[case] = {"false": "node r1 at 3000 V"}
            return found

    with pytest.raises(SizingError, match="either way lands on a false point"):
        converge(Everywhere(lambda case, point: {"m1": 0.04 + point["x"]}, ["a"]), {"x": 0.0}, ["a"], flat,
                 settings("x"), log=quiet)
