import math
from pathlib import Path

import numpy as np
import pytest

from pincouple.pincap import direct
from pincouple.pincap.direct import OutsideBracket, ProofError
from pincouple.spice import runner

# sky130_fd_sc_hd tt header
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}
LEVELS = direct.Levels(vdd=1.8, temp=25, thresholds=THRESHOLDS)


def refused(call, *args):
    """The call must fail as a plain ProofError. OutsideBracket would send the caller to a wider search."""
    with pytest.raises(ProofError) as caught:
        call(*args)
    assert not isinstance(caught.value, OutsideBracket)
    return caught.value


# error limit

@pytest.mark.parametrize("error_ff, expected", [
    (0.499, True), (-0.499, True), (0.501, False), (-0.501, False),
])
def test_limit_is_five_percent_of_ceq(error_ff, expected):
    assert direct.error_limit_ff(10.0) == pytest.approx(0.5)
    assert direct.meets(error_ff, 10.0) is expected


@pytest.mark.parametrize("error_ff, expected", [
    (0.049, True), (-0.049, True), (0.051, False), (-0.051, False),
])
def test_small_ceq_gets_the_floor(error_ff, expected):
    assert direct.error_limit_ff(0.5) == pytest.approx(0.05)
    assert direct.meets(error_ff, 0.5) is expected


# confirmation limit

def test_confirmation_is_a_tenth_of_the_slope_term():
    assert direct.confirmation_limit_ps(2.0, 10.0) == pytest.approx(0.1)


# The slope term crosses 0.01 ps at slope 0.2 ps/fF with C_eq 10 fF (limit 0.5 fF), and at
# 2 ps/fF with C_eq 0.5 fF, where the error limit stands on its own floor.
@pytest.mark.parametrize("slope, ceq_ff, expected", [
    (0.202, 10.0, 0.0101), (0.198, 10.0, 0.01),
    (2.02, 0.5, 0.0101), (1.98, 0.5, 0.01),
])
def test_confirmation_floor(slope, ceq_ff, expected):
    assert direct.confirmation_limit_ps(slope, ceq_ff) == pytest.approx(expected)


# pin edge

@pytest.mark.parametrize("edge_ns, expected", [
    (0.1514, True), (0.1486, True), (0.1516, False), (0.1484, False),
])
def test_edge_within_one_percent(edge_ns, expected):
    assert direct.edge_confirmed(edge_ns, 0.15) is expected


# drivers

@pytest.mark.parametrize("edges, weak", [
    ({"inv_1": 0.12, "inv_2": 0.09, "inv_4": 0.06}, "inv_1"),
    ({"inv_1": 0.21, "inv_2": 0.13, "inv_4": 0.08}, "inv_2"),
    ({"inv_1": 0.31, "inv_2": 0.22, "inv_4": 0.14}, "inv_4"),
])
def test_first_driver_under_the_target_is_weak(edges, weak):
    assert direct.choose_weak(edges, 0.15) == weak


def test_no_driver_under_the_target():
    assert direct.choose_weak({"inv_1": 0.41, "inv_2": 0.29, "inv_4": 0.2}, 0.15) is None


def test_edge_at_the_target_is_not_under_it():
    assert direct.choose_weak({"inv_1": 0.15, "inv_2": 0.11, "inv_4": 0.07}, 0.15) == "inv_2"
    assert direct.choose_weak({"inv_1": 0.15, "inv_2": 0.15, "inv_4": 0.15}, 0.15) is None


@pytest.mark.parametrize("edges", [
    {"inv_2": 0.09, "inv_4": 0.06},
    {"inv_1": 0.31, "inv_2": 0.22},
])
def test_missing_driver_fails(edges):
    with pytest.raises(ProofError, match="no bare-pin edge"):
        direct.choose_weak(edges, 0.15)


def test_missing_later_driver_fails():
    with pytest.raises(ProofError, match="no bare-pin edge"):
        direct.choose_weak({"inv_1": 0.12, "inv_2": 0.09}, 0.15)


@pytest.mark.parametrize("weak, strong", [("inv_1", "inv_4"), ("inv_2", "inv_8"), ("inv_4", "inv_16")])
def test_strong_driver_is_four_times_the_weak(weak, strong):
    assert direct.strong_driver(weak) == strong


# wire guess

def test_wire_guess_needs_a_bare_edge_under_the_target():
    with pytest.raises(ProofError, match="no wire can bring it there"):
        direct.wire_guess_ff(0.16, 0.25, 20.0, 0.15)


def test_wire_guess_starts_from_the_real_bare_edge():
    assert direct.wire_guess_ff(0.155, 0.255, 20.0, 0.15, start_ns=0.145) == pytest.approx(1.0)


def test_wire_guess_by_hand():
    # 0.2 ns over 20 fF is 0.01 ns/fF, so 0.1 ns more edge takes 10 fF
    assert direct.wire_guess_ff(0.05, 0.25, 20.0, 0.15) == pytest.approx(10.0)


@pytest.mark.parametrize("probe_ns", [0.05, 0.04])
def test_wire_guess_needs_a_rising_line(probe_ns):
    with pytest.raises(ProofError, match="does not grow"):
        direct.wire_guess_ff(0.05, probe_ns, 20.0, 0.15)


# interpolation

XS = [1.0, 1.5, 2.5, 4.0, 6.0]
YS = [10.0, 13.0, 17.0, 26.0, 30.0]


@pytest.mark.parametrize("target, x", [
    (11.5, 1.25),       # first interval
    (15.0, 2.0),
    (20.0, 3.0),        # a third of the way from 17 to 26
    (28.0, 5.0),        # last interval
])
def test_interpolate_between_points(target, x):
    assert direct.interpolate(XS, YS, target, "case") == pytest.approx(x)


@pytest.mark.parametrize("target, x", [(10.0, 1.0), (17.0, 2.5), (30.0, 6.0)])
def test_interpolate_on_a_point(target, x):
    assert direct.interpolate(XS, YS, target, "case") == pytest.approx(x)


@pytest.mark.parametrize("target, side", [(9.99, "below"), (30.01, "above")])
def test_interpolate_outside_the_bracket(target, side):
    with pytest.raises(OutsideBracket) as caught:
        direct.interpolate(XS, YS, target, "case")
    assert caught.value.side == side


@pytest.mark.parametrize("xs, ys", [
    ([1.0, 1.5, 1.5, 4.0, 6.0], YS),
    ([6.0, 4.0, 2.5, 1.5, 1.0], YS),
    (XS, [10.0, 13.0, 13.0, 26.0, 30.0]),
    (XS, [30.0, 26.0, 17.0, 13.0, 10.0]),
])
def test_interpolate_needs_strictly_rising_points(xs, ys):
    assert "rise strictly" in str(refused(direct.interpolate, xs, ys, 20.0, "case"))


@pytest.mark.parametrize("xs, ys", [
    ([1.0, 1.5, math.nan, 4.0, 6.0], YS),
    (XS, [10.0, 13.0, 17.0, math.nan, 30.0]),
    ([1.0], [10.0]),
    ([], []),
])
def test_interpolate_needs_two_finite_points(xs, ys):
    assert "two or more finite points" in str(refused(direct.interpolate, xs, ys, 10.0, "case"))


# brackets

@pytest.mark.parametrize("attempt, loads", [
    (0, [7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0]),
    (1, [4.0, 6.5, 9.0, 11.5, 14.0, 16.5, 19.0]),
    (2, [1.0, 6.0, 11.0, 16.0, 21.0, 26.0, 31.0]),
])
def test_bracket_loads(attempt, loads):
    assert direct.bracket_loads(10.0, attempt) == pytest.approx(loads)


# slew curve

# keys out of order, so that the reading must sort them
GRID = {0.5: 2.9, 0.01: 2.0, 1.5: 3.4, 0.15: 2.45, 0.05: 2.3}


@pytest.mark.parametrize("slew_ns, value", [
    (0.1, 2.375),       # inner interval
    (1.0, 3.15),        # last interval
    (0.15, 2.45),
    (0.01, 2.0),
    (1.5, 3.4),
])
def test_curve_on_the_grid(slew_ns, value):
    assert direct.curve_at(GRID, slew_ns) == pytest.approx(value)


@pytest.mark.parametrize("slew_ns", [0.009, 1.51])
def test_curve_off_the_grid_is_none(slew_ns):
    assert direct.curve_at(GRID, slew_ns) is None


def test_curve_needs_two_points():
    with pytest.raises(ProofError, match="two or more points"):
        direct.curve_at({0.15: 2.45}, 0.15)


# worst case

def case(error_ff, limit_ff=0.5, status="proved"):
    return {"status": status, "error_ff": error_ff, "limit_ff": limit_ff}


def test_worst_case_either_order():
    small, large = case(0.3), case(-0.2, limit_ff=0.2)
    assert direct.worst_case([small, large]) is large
    assert direct.worst_case([large, small]) is large


def test_failed_case_is_worst():
    failed = case(None, None, status="failed")
    assert direct.worst_case([case(4.0), failed, case(-9.0)]) is failed


def test_equal_scores_keep_the_first():
    first, second = case(0.2), case(-0.2)
    assert direct.worst_case([first, second]) is first
    assert direct.worst_case([case(0.1), first, second]) is first


# pin timing

RC_S = 1e4 * 1e-14
START_S = 20e-12


def waveform(edge, scale=1.0, start_s=START_S, rc_s=RC_S):
    """An ideal step at start_s through RC, sampled every 0.1 ps up to 1.2 ns."""
    time = np.arange(0.0, 1.2e-9, 0.1e-12)
    decay = np.where(time > start_s, np.exp(-(time - start_s) / rc_s), 1.0)
    voltage = LEVELS.vdd * (1.0 - decay) if edge == "rise" else LEVELS.vdd * decay
    if edge == "rise":
        voltage = voltage * scale
    else:
        voltage = voltage + (1.0 - scale) * LEVELS.vdd
    return time, voltage


def rc_copy(edge):
    return direct.Copy(direct.Resistor(1e4), 0.0, direct.Capacitor(1e-14), edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_edge_and_delay(edge):
    # 20% to 80% of an RC exponential takes RC ln 4, and 50% is reached after RC ln 2
    time, voltage = waveform(edge)
    timing = direct.pin_timing(time, voltage, rc_copy(edge), LEVELS, "rc")
    assert timing.edge_ns == pytest.approx(RC_S * math.log(4) * 1e9, rel=1e-3)
    assert timing.delay_ps == pytest.approx(RC_S * math.log(2) * 1e12, rel=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_short_of_its_rail_is_not_settled(edge):
    time, voltage = waveform(edge, scale=0.98)
    with pytest.raises(direct.NotSettled, match="not within 1%"):
        direct.pin_timing(time, voltage, rc_copy(edge), LEVELS, "rc")


def test_pin_that_moved_before_the_ramp_fails():
    time, voltage = waveform("rise", start_s=0.0, rc_s=1e-12)
    with pytest.raises(ProofError, match="stands at 1.8000 V as the ramp starts") as caught:
        direct.pin_timing(time, voltage, rc_copy("rise"), LEVELS, "rc")
    assert not isinstance(caught.value, direct.NotSettled)


# deck plan

def groups_of(sizes):
    return [[rc_copy("rise")] * size for size in sizes]


def test_plan_gives_each_group_a_deck():
    sizes = [5, 9, 20, 3, 12, 30, 1, 8, 32, 2]
    decks = direct.plan(groups_of(sizes), direct.SEARCH_STEP_S, direct.SEARCH_SETTLE_S, LEVELS)
    assert decks == [[index] for index in range(len(sizes))]


@pytest.mark.parametrize("sizes", [[33], [4, 33]])
def test_plan_refuses_a_group_over_32(sizes):
    with pytest.raises(ProofError, match="group of 33"):
        direct.plan(groups_of(sizes), direct.SEARCH_STEP_S, direct.SEARCH_SETTLE_S, LEVELS)


# run_groups with the runner replaced

class FakeRunner:
    """Each deck's pin waveforms: settled, unsettled in windows under unsettled_below_s, or moved
    before the ramp for the groups named in early."""

    def __init__(self, unsettled_below_s=0.0, early=()):
        self.unsettled_below_s = unsettled_below_s
        self.early = set(early)
        self.jobs = []

    def run_all(self, jobs, cache, workers):
        results = []
        for job in jobs:
            self.jobs.append(job)
            stop = float(job.deck.split("\ntran ")[1].split()[1])
            group = int(job.deck.split("group ")[1].split()[0])
            time, voltage = waveform("rise", start_s=0.0 if group in self.early else START_S)
            if stop < self.unsettled_below_s:
                voltage = voltage * 0.5
            vectors = {"time": time, **{name: voltage for name in job.vectors}}
            results.append(runner.Result("key", vectors, 1000, False, Path("."), 1.0))
        return results


def run_fake(monkeypatch, fake, groups):
    monkeypatch.setattr(runner, "run_all", fake.run_all)
    setting = direct.Setting(Path("/models.lib"), "tt", LEVELS, "test")
    monkeypatch.setattr(runner, "deck_models_name", lambda models: "models.lib")
    monkeypatch.setattr(runner.Job, "__post_init__", lambda self: None)
    tally = {}
    found = direct.run_groups(setting, groups, direct.PROOF_STEP_S, direct.PROOF_SETTLE_S, None, 1, tally, "bracket 0")
    return found, tally


def test_run_groups_times_every_copy(monkeypatch):
    found, tally = run_fake(monkeypatch, FakeRunner(), [[rc_copy("rise")] * 2, [rc_copy("rise")]])
    assert [len(group) for group in found] == [2, 1]
    assert found[0][0].edge_ns == pytest.approx(RC_S * math.log(4) * 1e9, rel=1e-3)
    assert tally["bracket 0"]["decks"] == 2 and tally["bracket 0"]["copies"] == 3


def test_run_groups_doubles_the_window_of_an_unsettled_group(monkeypatch):
    fake = FakeRunner(unsettled_below_s=1.0e-9)
    found, tally = run_fake(monkeypatch, fake, [[rc_copy("rise")]])
    assert len(found[0]) == 1 and tally["rerun_longer"] == 1
    assert len(fake.jobs) == 2


def test_run_groups_gives_up_after_three_doublings(monkeypatch):
    with pytest.raises(direct.NotSettled, match="still after 3 doublings"):
        run_fake(monkeypatch, FakeRunner(unsettled_below_s=1.0), [[rc_copy("rise")]])


def test_run_groups_keeps_one_group_failure_to_itself(monkeypatch):
    found, _ = run_fake(monkeypatch, FakeRunner(early={1}), [[rc_copy("rise")], [rc_copy("rise")]])
    assert len(found[0]) == 1
    assert isinstance(found[1], ProofError) and "as the ramp starts" in str(found[1])
