import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from pincouple import cells
from pincouple.pincap.method import EDGES
from pincouple.spice import runner
from pincouple.timing import arcrun, arcs, characterise
from pincouple.timing import bench as benches
from pincouple.timing.bench import ArcError, NotSettled, Point
from pincouple.timing.kittables import kit_arc_senses

CASES = Path(__file__).parent / "cases" / "timing_bench"
VDD = 1.8
THRESHOLDS = {
    **{f"input_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"output_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in EDGES},
    **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in EDGES},
}
SLEW_NS = 0.06          # a 0.1 ns ramp, so the input crosses 50% at 70 ps
SIDE = (("A1_N", 1), ("A2_N", 1), ("B2", 1))
INSTANCE = re.compile(r"^\* (u\d+): (\S+) (rise|fall), slew (\S+) ns, load (\S+) pF", re.MULTILINE)


def bench_of(name):
    cell = cells.cell(name)
    return benches.Bench(cell=cell, column="extracted", corner="tt", netlist=Path(f"{cell.name}.spice"),
                         models=(CASES / "models.lib.spice").resolve(), vdd=VDD, temp=25.0, thresholds=THRESHOLDS)


def vectors_for(bench, point, time, output_times, output_levels, name="u00", pin_levels=None):
    """The input ramp as the deck drives it, and the output through the given (time, level) corners."""
    ramp = bench.ramp_s(point.edge, point.slew_ns)
    if pin_levels is None:
        pin_levels = (0.0, VDD) if point.edge == "rise" else (VDD, 0.0)
    pin = np.interp(time, [benches.RAMP_START_S, benches.RAMP_START_S + ramp], pin_levels)
    output = np.interp(time, output_times, output_levels)
    return {"time": time, f"v({name}_{point.pin})".lower(): pin, f"v({name}_{point.output})".lower(): output}


def picoseconds(end_ps):
    return np.linspace(0, end_ps * 1e-12, end_ps + 1)


def swing(point):
    """Output levels before and after a clean edge of an inverting arc."""
    return (VDD, 0.0) if point.edge == "rise" else (0.0, VDD)


# one point from synthetic vectors

@pytest.mark.parametrize("edge", EDGES)
def test_inverter_delay_and_transition(edge):
    bench = bench_of("clkinv_8")
    point = Point("A", "Y", edge, (), SLEW_NS, 0.01)
    vectors = vectors_for(bench, point, picoseconds(1000), [90e-12, 140e-12], swing(point))

    timing = benches.evaluate(bench, point, "u00", vectors)
    assert timing.output_edge == arcrun.flip(edge)
    assert timing.delay_ns == pytest.approx(0.045, rel=1e-9)
    assert timing.transition_ns == pytest.approx(0.030, rel=1e-9)
    assert timing.settle_s == pytest.approx(20e-12, abs=1e-15)
    assert timing.window_s == pytest.approx(1e-9)


def test_missing_crossing_names_the_point():
    bench = bench_of("a2bb2oi_1")
    point = Point("B1", "Y", "rise", SIDE, SLEW_NS, 0.0134283)
    vectors = vectors_for(bench, point, picoseconds(1000), [90e-12, 140e-12], (VDD, 0.0), pin_levels=(0.0, 0.0))

    with pytest.raises(ArcError, match="never crosses") as failure:
        benches.evaluate(bench, point, "u00", vectors)
    message = str(failure.value)
    for part in ("a2bb2oi_1 B1 rise to Y", "[A1_N=1 A2_N=1 B2=1]", "0.06 ns", "0.0134283 pF"):
        assert part in message


def test_output_crossing_before_the_ramp_is_not_counted():
    # evaluate looks for the output's crossings from the ramp's start on
    time = picoseconds(200)
    output = np.interp(time, [5e-12, 15e-12], [VDD, 0.0])
    assert benches.last_crossing(time, output, VDD / 2, 0.0, "Y") == pytest.approx(10e-12)
    with pytest.raises(ArcError, match="Y never crosses 0.9 V"):
        benches.last_crossing(time, output, VDD / 2, benches.RAMP_START_S, "Y")


@pytest.mark.parametrize("off, settles", [(0.02, False), (0.005, True)])
def test_output_must_end_within_1_percent_of_its_rail(off, settles):
    bench = bench_of("clkinv_8")
    point = Point("A", "Y", "rise", (), SLEW_NS, 0.01)
    vectors = vectors_for(bench, point, picoseconds(1000), [90e-12, 140e-12], (VDD, off * VDD))
    if settles:
        assert benches.evaluate(bench, point, "u00", vectors).delay_ns > 0
        return
    with pytest.raises(NotSettled, match=f"Y ends at {off * VDD:.4f} V"):
        benches.evaluate(bench, point, "u00", vectors)


def test_output_away_from_its_rail_at_the_start_fails():
    bench = bench_of("clkinv_8")
    point = Point("A", "Y", "rise", (), SLEW_NS, 0.01)
    vectors = vectors_for(bench, point, picoseconds(1000), [90e-12, 140e-12], (1.7, 0.0))

    with pytest.raises(ArcError, match="Y starts at 1.7000 V, not at its rail") as failure:
        benches.evaluate(bench, point, "u00", vectors)
    assert not isinstance(failure.value, NotSettled)


def test_state_that_does_not_sensitise_fails():
    bench = bench_of("a2bb2oi_1")
    point = Point("B1", "Y", "rise", (("A1_N", 1), ("A2_N", 1), ("B2", 0)), SLEW_NS, 0.01)
    vectors = vectors_for(bench, point, picoseconds(1000), [90e-12, 140e-12], (VDD, 0.0))
    with pytest.raises(ArcError, match=r"\[A1_N=1 A2_N=1 B2=0\].*does not sensitise"):
        benches.evaluate(bench, point, "u00", vectors)


@pytest.mark.parametrize("voltage", [[0.0, 0.5, 1.0, 1.0], [1.0, 0.5, 0.0, 0.0]])
def test_sample_on_the_level_counts_once(voltage):
    found = benches.crossings(np.array([0.0, 1.0, 2.0, 3.0]), np.array(voltage), 0.5)
    assert found.tolist() == [1.0]


def test_swapped_function_disagrees_with_the_kit():
    shipped = kit_arc_senses("clkinv_8")[("A", "Y", "combinational")]
    inverter = cells.cell("clkinv_8")
    buffer = dataclasses.replace(inverter, functions={"Y": "A"})
    assert arcs.timing_sense_of(inverter, "A", "Y") == shipped == "negative_unate"
    assert arcs.timing_sense_of(buffer, "A", "Y") != shipped


# windows, with ngspice replaced

class FakeRunner:
    """Stands in for runner.run_all. Each load names when the output reaches its rail after the ramp,
    or None for an output that stops halfway."""

    def __init__(self, bench, reaches_rail):
        self.bench = bench
        self.reaches_rail = reaches_rail
        self.stops = []

    def __call__(self, jobs, cache, workers=None):
        results = []
        for job in jobs:
            stop = float(re.search(r"^tran \S+ (\S+)", job.deck, re.MULTILINE).group(1))
            self.stops.append(stop)
            time = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
            vectors = {"time": time}
            for name, pin, edge, slew, load in INSTANCE.findall(job.deck):
                point = Point(pin, "Y", edge, (), float(slew), float(load))
                ramp_end = benches.RAMP_START_S + self.bench.ramp_s(edge, point.slew_ns)
                start, end = swing(point)
                after = self.reaches_rail[point.load_pf]
                if after is None:
                    after, end = 50e-12, (start + end) / 2
                corners = [benches.RAMP_START_S + 50e-12, ramp_end + after]
                vectors.update(vectors_for(self.bench, point, time, corners, (start, end), name=name))
            results.append(runner.Result("fake", vectors, 0, False, Path("fake")))
        return results


def test_point_that_never_settles_fails_after_the_doublings(monkeypatch, tmp_path):
    bench = bench_of("clkinv_8")
    fake = FakeRunner(bench, {0.02: None})
    monkeypatch.setattr(runner, "run_all", fake)
    point = Point("A", "Y", "rise", (), SLEW_NS, 0.02)

    with pytest.raises(NotSettled, match=f"still after {benches.WINDOW_DOUBLINGS} doublings"):
        benches.run_points(bench, [point], tmp_path, 1, {})
    windows = np.array(fake.stops) - benches.RAMP_START_S - bench.ramp_s("rise", SLEW_NS)
    assert len(windows) == benches.WINDOW_DOUBLINGS + 1
    assert windows[1:] / windows[:-1] == pytest.approx(2.0)


def test_point_that_settles_on_the_second_window_passes(monkeypatch, tmp_path):
    bench = bench_of("clkinv_8")
    fake = FakeRunner(bench, {0.01: 0.45e-9})
    monkeypatch.setattr(runner, "run_all", fake)
    point = Point("A", "Y", "rise", (), SLEW_NS, 0.01)
    tally = {}

    found = benches.run_points(bench, [point], tmp_path, 1, tally)
    assert len(fake.stops) == 2 and tally["rerun_longer"] == 1
    # within 1% of the rail 5 ps before the fake's 0.5 ns edge ends
    assert found[point].settle_s == pytest.approx(0.445e-9, abs=1e-12)
    assert found[point].delay_ns > 0


def test_failed_point_leaves_no_value(monkeypatch, tmp_path):
    bench = bench_of("clkinv_8")
    monkeypatch.setattr(runner, "run_all", FakeRunner(bench, {0.01: 0.45e-9, 0.02: None}))
    run = arcrun.ArcRun(bench, arcs.Arc("A", "Y", "negative_unate", "combinational"), tmp_path, 1, {})
    points = [Point("A", "Y", "rise", (), SLEW_NS, load) for load in (0.01, 0.02)]

    with pytest.raises(NotSettled):
        run.measure(points)
    assert run.found == {}
