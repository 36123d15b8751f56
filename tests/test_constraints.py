import json
import re
from pathlib import Path

import numpy as np
import pytest

from pincouple import cells
from pincouple.pincap.method import EDGES
from pincouple.spice import runner
from pincouple.timing import bench as benches
from pincouple.timing import constraints
from pincouple.timing.constraints import Bisection, ConstraintError, Outcome, Search, Verdict
from pincouple.timing.kittables import kit_timing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "constraints"
RULES = json.loads((CASES / "rules.json").read_text())
VDD = 1.8
THRESHOLDS = {
    **{f"input_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"output_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in EDGES},
    **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in EDGES},
}
FLOP = cells.cell("sdfrtp_1")
PS = 1e-12

SETUP = Search("setup_rising", "CLK", "D", "rise_constraint", (("RESET_B", 1), ("SCD", 0), ("SCE", 0), ("IQ", 0)),
               0.5, 0.5)
SETUP_SCAN = Search("setup_rising", "CLK", "D", "rise_constraint", (("RESET_B", 1), ("SCD", 1), ("SCE", 0), ("IQ", 0)),
                    0.5, 0.5)
HOLD = Search("hold_rising", "CLK", "D", "rise_constraint", (("RESET_B", 1), ("SCD", 0), ("SCE", 0), ("IQ", 1)),
              0.5, 0.5)
REMOVAL = Search("removal_rising", "CLK", "RESET_B", "rise_constraint", (("D", 1), ("SCD", 0), ("SCE", 0), ("IQ", 0)),
                 0.5, 0.5)
CLEAR_PULSE = Search("min_pulse_width", "RESET_B", "RESET_B", "fall_constraint",
                     (("CLK", 0), ("D", 0), ("SCD", 0), ("SCE", 0), ("IQ", 1)), 0.5)
CLOCK_LOW = Search("min_pulse_width", "CLK", "CLK", "fall_constraint",
                   (("D", 1), ("RESET_B", 1), ("SCD", 0), ("SCE", 0), ("IQ", 0)), 0.5)


def flop_bench(netlist=Path("sky130_fd_sc_hd__sdfrtp_1.spice"), models=CASES / "models.lib.spice", column="plain"):
    return benches.Bench(cell=FLOP, column=column, corner="tt", netlist=Path(netlist), models=Path(models).resolve(),
                         vdd=VDD, temp=25.0, thresholds=THRESHOLDS)


def output_through(time, corners, offset_s):
    """Q through (ps after offset, volts) corners, held at its first level before them."""
    times = np.array([offset_s + point[0] * PS for point in corners])
    levels = np.array([point[1] for point in corners], dtype=float)
    return np.interp(time, times, levels) if len(corners) > 1 else np.full_like(time, levels[0])


def grid(stop_s):
    return np.linspace(0, stop_s, int(round(stop_s / PS)) + 1)


# rules on hand cases

@pytest.mark.parametrize("case", RULES["capture"], ids=lambda case: case["case"])
@pytest.mark.parametrize("search", [SETUP, HOLD, CLOCK_LOW], ids=["setup", "hold", "clock low pulse"])
def test_capture_rule(case, search):
    bench = flop_bench()
    value = constraints.ends(bench, search)[1]
    placed = constraints.layout(bench, search, value)
    old, new = constraints.outcome_levels(FLOP, search)
    time = grid(placed.capture_s + 1e-9)
    # the cases rise; a falling Q is the mirror image
    voltage = output_through(time, case["q"], placed.capture_s)
    if new < old:
        voltage = VDD - voltage
    reference = Verdict(True, "", RULES["reference_ps"] * PS, 20 * PS)

    verdict = constraints.judge(bench, search, value, time, voltage, reference)
    assert verdict.works is case["works"], verdict.note


@pytest.mark.parametrize("case", RULES["removal"], ids=lambda case: case["case"])
def test_removal_rule(case):
    bench = flop_bench()
    value = constraints.ends(bench, REMOVAL)[1]
    placed = constraints.layout(bench, REMOVAL, value)
    time = grid(placed.last_s + 0.5e-9)
    voltage = output_through(time, case["q"], placed.first_s)
    assert constraints.judge(bench, REMOVAL, value, time, voltage, None).works is case["works"]


@pytest.mark.parametrize("case", RULES["clear_pulse"], ids=lambda case: case["case"])
def test_clear_pulse_rule(case):
    bench = flop_bench()
    placed = constraints.layout(bench, CLEAR_PULSE, 0.3e-9)
    time = grid(placed.last_s + 0.5e-9)
    voltage = output_through(time, case["q"], placed.first_s)
    assert constraints.judge(bench, CLEAR_PULSE, 0.3e-9, time, voltage, None).works is case["works"]


def test_output_off_its_stored_level_at_the_start_fails():
    bench = flop_bench()
    value = constraints.ends(bench, SETUP)[1]
    placed = constraints.layout(bench, SETUP, value)
    time = grid(placed.capture_s + 1e-9)
    with pytest.raises(ConstraintError, match="the state did not hold"):
        constraints.judge(bench, SETUP, value, time, np.full_like(time, 0.5), None)


# waveforms

def test_pulse_shorter_than_its_ramps_is_a_clipped_triangle():
    # 0.6 ns between 20% and 80% is a 1 ns ramp, so a 0.4 ns pulse turns at 70% of the swing
    bench = flop_bench()
    points, first, second, end = constraints.pulse_points(bench, "rise", 0.6, 0.4e-9, 0.2e-9)
    expected = [(0.0, 0.0), (0.2e-9, 0.0), (0.9e-9, 0.7 * VDD), (1.6e-9, 0.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-15)
    assert (first, second, end) == pytest.approx((0.7e-9, 1.1e-9, 1.6e-9), abs=1e-18)

    # both 50% crossings lie where they should, with the ramp's own slope
    times, volts = np.array(points).T
    assert benches.crossings(times, volts, VDD / 2) == pytest.approx([0.7e-9, 1.1e-9], abs=1e-18)
    line = constraints.source_line("u00", "CLK", points)
    assert line == "vu00_CLK u00_CLK 0 pwl(0.000p 0 200.000p 0 900.000p 1.26 1600.000p 0)"


def test_nearly_equal_corners_are_written_equal():
    # 1e-18 s apart in two instances stopped ngspice with "timestep too small"
    corner = 0.8416015625e-9
    lines = [constraints.source_line("u00", "CLK", ((0.0, 0.0), (time, 0.0), (time + 1e-9, VDD)))
             for time in (corner, corner + 1e-18, corner - 1e-18)]
    assert lines[0] == lines[1] == lines[2] == "vu00_CLK u00_CLK 0 pwl(0.000p 0 841.602p 0 1841.602p 1.8)"


def test_low_pulse_as_long_as_its_ramp_reaches_the_rail():
    bench = flop_bench()
    points, first, second, end = constraints.pulse_points(bench, "fall", 0.6, 1e-9, 0.2e-9)
    assert np.allclose(points, [(0.0, VDD), (0.2e-9, VDD), (1.2e-9, 0.0), (2.2e-9, VDD)], rtol=0, atol=1e-15)
    wide, _, _, _ = constraints.pulse_points(bench, "fall", 0.6, 1.5e-9, 0.2e-9)
    assert np.allclose(wide, [(0.0, VDD), (0.2e-9, VDD), (1.2e-9, 0.0), (1.7e-9, 0.0), (2.7e-9, VDD)],
                       rtol=0, atol=1e-15)


def test_negative_pulse_width_is_refused():
    with pytest.raises(ConstraintError, match="pulse width"):
        constraints.layout(flop_bench(), CLOCK_LOW, -1e-12)


@pytest.mark.parametrize("search, sign", [(SETUP, -1), (HOLD, 1), (REMOVAL, 1)])
def test_constrained_edge_sits_at_the_value_from_the_clock(search, sign):
    bench = flop_bench()
    placed = constraints.layout(bench, search, 0.123e-9)
    edge_at = benches.crossings(*np.array(placed.sources[search.constrained]).T, VDD / 2)
    clock_at = benches.crossings(*np.array(placed.sources["CLK"]).T, VDD / 2)
    assert clock_at == pytest.approx([placed.capture_s], abs=1e-18)
    assert edge_at - clock_at == pytest.approx([sign * 0.123e-9], abs=1e-18)
    assert min(points[1][0] for points in placed.sources.values() if len(points) > 1) == pytest.approx(constraints.LEAD_S)


# bisection and choice

def test_bisection_ends_on_the_least_time_that_works():
    bisection = Bisection(-300 * PS, 700 * PS)
    boundary = 123.4567 * PS
    worked = []
    while not bisection.done():
        probe = bisection.probe()
        bisection.record(probe, probe >= boundary)
        if probe >= boundary:
            worked.append(probe)
    assert bisection.halvings == 10
    assert bisection.failing_s < boundary <= bisection.working_s <= bisection.failing_s + PS
    assert bisection.working_s == min(worked)


def test_probe_outside_the_bracket_fails():
    with pytest.raises(ConstraintError, match="outside the bracket"):
        Bisection(0.0, 100 * PS).record(150 * PS, True)


@pytest.mark.parametrize("values, chosen", [
    ({"a": 0.10, "b": 0.25}, "b"),
    ({"b": 0.25, "a": 0.10}, "b"),
    ({"a": -0.20, "b": -0.05}, "b"),
    ({"b": -0.05, "a": -0.20}, "b"),
])
def test_hardest_is_the_greatest_least_working_time(values, chosen):
    assert constraints.hardest(values) == chosen


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_takes_the_hardest_state(order):
    outcomes = {SETUP: Outcome(SETUP, Bisection(40 * PS, 41 * PS), status="resolved"),
                SETUP_SCAN: Outcome(SETUP_SCAN, Bisection(55 * PS, 56 * PS), status="resolved")}
    searches = [(SETUP, SETUP_SCAN)[index] for index in order]
    value, state = constraints.point_value(outcomes, searches)
    assert value == pytest.approx(0.056)
    assert state == SETUP_SCAN.state_text


def test_point_with_a_failed_search_has_no_value():
    outcomes = {SETUP: Outcome(SETUP, Bisection(40 * PS, 41 * PS), status="resolved"),
                SETUP_SCAN: Outcome(SETUP_SCAN, Bisection(55 * PS, 56 * PS), status="failed")}
    assert constraints.point_value(outcomes, [SETUP, SETUP_SCAN]) == (None, None)


# states and tables

def test_states_are_ones_the_function_allows():
    for arc in constraints.constraint_arcs(FLOP):
        for table in constraints.tables_for(FLOP, arc.timing_type, arc.constrained):
            for state in constraints.states_for(FLOP, arc.timing_type, arc.constrained, table):
                values = dict(state)
                assert not (values.get("RESET_B") == 0 and values["IQ"] == 1)
    recovery = constraints.states_for(FLOP, "recovery_rising", "RESET_B", "rise_constraint")
    assert len(recovery) == 4 and all(dict(state)["IQ"] == 0 for state in recovery)
    assert len(constraints.states_for(FLOP, "setup_rising", "SCE", "rise_constraint")) == 2
    assert len(constraints.states_for(FLOP, "min_pulse_width", "RESET_B", "fall_constraint")) == 16


def test_tables_are_the_kits_set():
    shipped = {(group.related_pin, group.pin, group.timing_type): set(group.tables)
               for group in kit_timing("sdfrtp_1") if group.timing_sense is None}
    ours = {(arc.related_pin, arc.constrained, arc.timing_type):
            set(constraints.tables_for(FLOP, arc.timing_type, arc.constrained))
            for arc in constraints.constraint_arcs(FLOP)}
    assert ours == shipped


# searches side by side, with ngspice replaced

INSTANCE = re.compile(r"^\* (u\d+): (.*), (-?[0-9.]+) ns$", re.MULTILINE)


class FakeFlop:
    """Stands in for runner.run_all. A probe works from its search's boundary on: Q then moves
    100 ps after the clock (or, for removal and the clear pulse, behaves as the check wants)."""

    def __init__(self, bench, boundaries):
        self.bench = bench
        self.boundaries = boundaries
        self.by_text = {search.describe(FLOP.name): search for search in boundaries}
        self.rounds = []
        self.maximum_steps = []

    def __call__(self, jobs, cache, workers=None):
        results = []
        self.rounds.append([])
        for job in jobs:
            step, stop, tmax = map(float, re.search(r"^tran (\S+) (\S+) 0 (\S+)$", job.deck, re.MULTILINE).groups())
            self.maximum_steps.append(tmax)
            time = grid(stop)
            vectors = {"time": time}
            for name, text, value in INSTANCE.findall(job.deck):
                search = self.by_text[text]
                value_s = float(value) * 1e-9
                works = value_s >= self.boundaries[search]
                placed = constraints.layout(self.bench, search, value_s)
                old, new = constraints.outcome_levels(FLOP, search)
                if search.kind == "removal":
                    corners = [(0, 0.0)] if works else [(0, 0.0), (100, 0.0), (150, VDD)]
                    voltage = output_through(time, corners, placed.last_s)
                elif placed.capture_s is None:
                    corners = [(0, VDD), (50, 0.0)] if works else [(0, VDD)]
                    voltage = output_through(time, corners, placed.last_s)
                else:
                    corners = [(0, old * VDD), (90, old * VDD), (110, new * VDD)] if works else [(0, old * VDD)]
                    voltage = output_through(time, corners, placed.capture_s)
                vectors[f"v({name}_q)"] = voltage
            self.rounds[-1].append(len(INSTANCE.findall(job.deck)))
            results.append(runner.Result("fake", vectors, 0, False, Path("fake"), 1.0))
        return results


@pytest.fixture
def fake_states(monkeypatch):
    monkeypatch.setattr(constraints.flop, "state_lines",
                        lambda bench, name, stored, clock_level: [f"* x{name} stores {stored}"])


def test_searches_run_side_by_side(monkeypatch, tmp_path, fake_states):
    bench = flop_bench()
    boundaries = {SETUP: 123.4 * PS, SETUP_SCAN: 77.7 * PS, HOLD: -55.5 * PS, REMOVAL: 201.3 * PS,
                  CLEAR_PULSE: 155.0 * PS, CLOCK_LOW: 88.8 * PS}
    fake = FakeFlop(bench, boundaries)
    monkeypatch.setattr(runner, "run_all", fake)
    tally, counts = {}, {}

    outcomes = constraints.run_searches(bench, list(boundaries), tmp_path, 1, tally, counts, 0.0005)
    for search, boundary in boundaries.items():
        bisection = outcomes[search].bisection
        assert outcomes[search].status == "resolved"
        assert bisection.failing_s < boundary <= bisection.working_s <= bisection.failing_s + PS
        assert bisection.halvings <= constraints.MAX_HALVINGS
    # a round for the ends and one for each halving, holding one probe of every open search
    halvings = [outcome.bisection.halvings for outcome in outcomes.values()]
    assert len(fake.rounds) == 1 + max(halvings)
    assert fake.rounds[0] == [4, 4, 4]
    for number, sizes in enumerate(fake.rounds[1:], 1):
        assert sum(sizes) == sum(count >= number for count in halvings)
        assert max(sizes) <= constraints.DECK_INSTANCES
    assert tally["decks"] == sum(len(sizes) for sizes in fake.rounds)
    # the maximum step stays off the 1 fs grid of the corners
    femtoseconds = np.array(fake.maximum_steps) / 1e-15
    assert np.all(np.abs(femtoseconds - np.round(femtoseconds)) > 0.01)
    assert counts[constraints.table_key(SETUP)]["decks"] >= 1 + outcomes[SETUP].bisection.halvings


@pytest.mark.parametrize("search, boundary, reason", [
    (SETUP, 10e-9, "at .* ns fails .* at .* ns fails"),
    (REMOVAL, -10e-9, "at .* ns works .* at .* ns works"),
])
def test_search_that_cannot_bracket_fails_without_a_value(monkeypatch, tmp_path, fake_states, search, boundary, reason):
    bench = flop_bench()
    monkeypatch.setattr(runner, "run_all", FakeFlop(bench, {search: boundary}))

    outcome = constraints.run_searches(bench, [search], tmp_path, 1, {}, {}, 0.0005)[search]
    assert outcome.status == "failed"
    assert re.search(f"can't bracket: {reason}", outcome.reason)
    assert outcome.bisection.halvings == 0
    assert constraints.point_value({search: outcome}, [search]) == (None, None)


# vectors

def good_vectors(stop_s):
    time = grid(stop_s)
    return {"time": time, "v(u00_q)": np.zeros_like(time)}


@pytest.mark.parametrize("spoil, message", [
    (lambda vectors: vectors.pop("v(u00_q)"), r"vector v\(u00_q\) is missing"),
    (lambda vectors: vectors.pop("time"), "vector time is missing"),
    (lambda vectors: vectors.update({"v(u00_q)": vectors["v(u00_q)"][:-5]}), "points"),
    (lambda vectors: vectors["v(u00_q)"].__setitem__(7, np.nan), "not finite"),
    (lambda vectors: vectors["time"].__setitem__(7, vectors["time"][6]), "does not increase"),
    (lambda vectors: vectors.update({"time": vectors["time"][:-100], "v(u00_q)": vectors["v(u00_q)"][:-100]}),
     "short of"),
])
def test_garbled_or_missing_vector_fails(spoil, message):
    vectors = good_vectors(1e-9)
    spoil(vectors)
    with pytest.raises(ConstraintError, match=message):
        constraints.waveform(vectors, "u00", "Q", 1e-9, "probe")


def test_waveform_is_cut_at_the_probe_stop():
    vectors = good_vectors(1e-9)
    time, _ = constraints.waveform(vectors, "u00", "Q", 0.6005e-9, "probe")
    assert time[-1] == pytest.approx(0.6005e-9, abs=1e-21) and time[-2] == pytest.approx(0.600e-9)


# ngspice

@pytest.mark.ngspice
def test_setup_ends_and_a_clipped_clock_pulse_on_the_plain_flop(tmp_path):
    netlist = ROOT / "build" / "netlists" / "plain" / "sky130_fd_sc_hd__sdfrtp_1.spice"
    models = ROOT / "build" / "models" / "tt" / "sky130_subset.lib.spice"
    assert netlist.is_file() and models.is_file(), "make lib builds the netlist and the model subset"
    bench = flop_bench(netlist, models)
    fast = Search("setup_rising", "CLK", "D", "rise_constraint", SETUP.state, 0.01, 0.01)
    failing, working = constraints.ends(bench, fast)
    # 0.2 ns wide at 1.5 ns slew: a triangle that turns at 54% of the swing
    pulse = Search("min_pulse_width", "CLK", "CLK", "rise_constraint", CLOCK_LOW.state, 1.5)
    probes = [constraints.Probe(fast, value, constraints.stop_for(bench, fast, value, None),
                                constraints.step_for(bench, fast)) for value in (working, failing)]
    probes.append(constraints.Probe(pulse, 0.2e-9, constraints.stop_for(bench, pulse, 0.2e-9, None),
                                    constraints.step_for(bench, pulse)))
    tally = {}

    found = constraints.run_probes(bench, probes, tmp_path, 2, tally, {}, 0.0005, "test")
    reference = constraints.judge(bench, fast, working, *found[probes[0]], None)
    assert reference.works and 50 * PS < reference.delay_s < 500 * PS
    assert not constraints.judge(bench, fast, failing, *found[probes[1]], reference).works
    assert tally["decks"] == 2
