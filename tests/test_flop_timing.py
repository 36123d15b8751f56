import dataclasses
from pathlib import Path

import numpy as np
import pytest

from pincouple import cells
from pincouple.kit import KitError
from pincouple.pincap.method import EDGES
from pincouple.spice import models, runner
from pincouple.timing import arcrun, arcs, characterise, flop
from pincouple.timing import bench as benches
from pincouple.timing.bench import ArcError, NotSettled, Point, Timing
from pincouple.timing.flop import StateError

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlists"
CASES = Path(__file__).parent / "cases" / "flop"
CELL = "sky130_fd_sc_hd__sdfrtp_1"
VDD = 1.8
THRESHOLDS = {
    **{f"input_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"output_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in EDGES},
    **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in EDGES},
}
SLEW_NS = 0.06          # a 0.1 ns ramp from 20 ps, so the clock crosses 50% at 70 ps
STEP_CHANGE = 5e-3

# the clock edge loads a 1 over a stored 0, and RESET_B clears a stored 1
CAPTURES_ONE = (("D", 1), ("IQ", 0), ("RESET_B", 1), ("SCD", 0), ("SCE", 0))
CLEARS_ONE = (("CLK", 0), ("D", 0), ("IQ", 1), ("SCD", 0), ("SCE", 0))

EXTRACTED_NETS = {"net84": "a_1767_21", "S0": "a_1592_47", "M1": "a_1245_303", "M0": "a_1079_413"}


def built_netlist(column):
    path = NETLISTS / column / f"{CELL}.spice"
    assert path.is_file(), f"{path} is missing, `make netlists` builds it"
    return path


def bench_of(column="plain"):
    """A bench that renders decks and reads vectors; it never runs."""
    return benches.Bench(cell=cells.cell("sdfrtp_1"), column=column, corner="tt", netlist=built_netlist(column),
                         models=(ROOT / "tests" / "cases" / "timing_bench" / "models.lib.spice").resolve(), vdd=VDD,
                         temp=25.0, thresholds=THRESHOLDS)


# storage nodes

def test_storage_nodes_of_the_plain_netlist_carry_the_cdl_names():
    found = flop.storage_nodes("sdfrtp_1", built_netlist("plain"))
    assert found == {"net84": ("net84",), "S0": ("S0",), "M1": ("M1",), "M0": ("M0",)}


def test_storage_nodes_of_the_extracted_netlist_are_every_piece_of_one_net():
    path = built_netlist("extracted")
    text = path.read_text()
    found = flop.storage_nodes("sdfrtp_1", path)
    assert set(found) == set(EXTRACTED_NETS)
    for role, net in EXTRACTED_NETS.items():
        assert all(piece.startswith(net + ".") for piece in found[role])
        written = {word for word in text.split() if word.startswith(net + ".")}
        assert set(found[role]) == written, role


@pytest.mark.parametrize("case, message", [
    ("q_two_inputs", r"stage driving Q should be exactly one net, the netlist gives S0, net84"),
    ("q_undriven", r"stage driving Q should be exactly one net, the netlist gives none"),
    ("slave_no_pfet", r"transmission gate into S0 should be exactly one net, the netlist gives none"),
    ("q_from_cell", r"XQ is not a transistor"),
    ("pieces_crossed", r"resistors join nodes of different nets: a_1592_47, a_1767_21"),
])
def test_storage_node_rule_fails_on_a_broken_netlist(case, message):
    with pytest.raises(StateError, match=message):
        flop.storage_nodes("sdfrtp_1", CASES / f"{case}.spice")


def test_storage_nodes_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(StateError, match="is missing"):
        flop.storage_nodes("sdfrtp_1", tmp_path / "absent.spice")


# initial conditions

@pytest.mark.parametrize("stored, clock, lines", [
    (0, 0, [".ic v(xu03.net84)=1.8", ".ic v(xu03.S0)=0"]),
    (1, 0, [".ic v(xu03.net84)=0", ".ic v(xu03.S0)=1.8"]),
    (0, 1, [".ic v(xu03.net84)=1.8", ".ic v(xu03.S0)=0", ".ic v(xu03.M1)=0", ".ic v(xu03.M0)=1.8"]),
    (1, 1, [".ic v(xu03.net84)=0", ".ic v(xu03.S0)=1.8", ".ic v(xu03.M1)=1.8", ".ic v(xu03.M0)=0"]),
])
def test_state_lines_of_the_plain_netlist(stored, clock, lines):
    assert flop.state_lines(bench_of("plain"), "u03", stored, clock) == lines


def test_state_lines_of_the_extracted_netlist_set_every_piece():
    bench = bench_of("extracted")
    lines = flop.state_lines(bench, "u00", 1, 1)
    nodes = flop.storage_nodes("sdfrtp_1", bench.netlist)
    for line, role, level in zip(lines, ("net84", "S0", "M1", "M0"), (0, 1.8, 1.8, 0)):
        assert line.split()[1:] == [f"v(xu00.{piece})={level:g}" for piece in nodes[role]]


@pytest.mark.parametrize("stored, clock", [(2, 0), (0, -1), (None, 1)])
def test_state_lines_refuse_other_levels(stored, clock):
    with pytest.raises(StateError, match="must each be 0 or 1"):
        flop.state_lines(bench_of("plain"), "u00", stored, clock)


# states

def test_clock_candidates_flip_the_stored_state_with_the_clear_released():
    cell = cells.cell("sdfrtp_1")
    found = flop.clock_candidates(cell)
    assert [len(found[edge]) for edge in ("rise", "fall")] == [4, 4]
    for out_edge, members in found.items():
        for member in members:
            values = dict(member.state)
            wanted = (values["D"] & (1 - values["SCE"])) | (values["SCD"] & values["SCE"])
            assert member.edge == "rise" and values["RESET_B"] == 1
            assert values["IQ"] == 1 - wanted == (0 if out_edge == "rise" else 1)


def test_clear_candidates_are_every_other_input_with_q_high():
    found = flop.clear_candidates(cells.cell("sdfrtp_1"), "RESET_B")
    assert found["rise"] == []
    assert len(found["fall"]) == 16
    assert {dict(member.state)["IQ"] for member in found["fall"]} == {1}
    assert {member.edge for member in found["fall"]} == {"fall"}
    assert {(dict(member.state)["CLK"], dict(member.state)["SCE"]) for member in found["fall"]} == {
        (0, 0), (0, 1), (1, 0), (1, 1)}


def test_state_with_the_clear_asserted_is_refused():
    point = Point("CLK", "Q", "rise", (("D", 1), ("IQ", 1), ("RESET_B", 0), ("SCD", 0), ("SCE", 0)), 0.01, 0.001)
    with pytest.raises(ArcError, match="clear is asserted"):
        flop.levels(cells.cell("sdfrtp_1"), point)


def test_state_without_the_stored_level_is_refused():
    point = Point("CLK", "Q", "rise", CAPTURES_ONE[:1] + CAPTURES_ONE[2:], 0.01, 0.001)
    with pytest.raises(ArcError, match="the state must give exactly D, IQ, RESET_B, SCD, SCE"):
        flop.levels(cells.cell("sdfrtp_1"), point)


def test_state_that_keeps_q_does_not_sensitise():
    point = Point("CLK", "Q", "rise", (("D", 0), ("IQ", 0), ("RESET_B", 1), ("SCD", 0), ("SCE", 0)), 0.01, 0.001)
    with pytest.raises(ArcError, match="does not sensitise"):
        flop.output_edge(cells.cell("sdfrtp_1"), point)


# deck text

def test_clock_instance_sets_only_the_slave():
    bench = bench_of("plain")
    text = flop.instance_lines(bench, Point("CLK", "Q", "rise", CAPTURES_ONE, SLEW_NS, 0.0013374), "u02")
    lines = text.splitlines()
    assert "vu02 u02_CLK 0 pwl(0 0 2e-11 0 1.2e-10 1.8)" in lines
    assert {"vu02_D u02_D 0 1.8", "vu02_RESET_B u02_RESET_B 0 1.8", "vu02_SCD u02_SCD 0 0",
            "vu02_SCE u02_SCE 0 0", "cu02_Q u02_Q 0 0.0013374p"} <= set(lines)
    assert [line for line in lines if line.startswith(".ic")] == [".ic v(xu02.net84)=1.8", ".ic v(xu02.S0)=0"]
    assert not any("IQ" in line for line in lines if not line.startswith("*"))


def test_clear_instance_with_the_clock_high_sets_both_latches():
    bench = bench_of("plain")
    state = (("CLK", 1),) + CLEARS_ONE[1:]
    text = flop.instance_lines(bench, Point("RESET_B", "Q", "fall", state, SLEW_NS, 0.0005), "u00")
    assert [line for line in text.splitlines() if line.startswith(".ic")] == [
        ".ic v(xu00.net84)=0", ".ic v(xu00.S0)=1.8", ".ic v(xu00.M1)=1.8", ".ic v(xu00.M0)=0"]
    assert "vu00 u00_RESET_B 0 pwl(0 1.8 2e-11 1.8 1.2e-10 0)" in text


# measurement on synthetic vectors

def picoseconds(end_ps):
    return np.linspace(0, end_ps * 1e-12, end_ps + 1)


def clock_vectors(time, q_times, q_levels, name="u00"):
    clock = np.interp(time, [benches.RAMP_START_S, benches.RAMP_START_S + 100e-12], [0.0, VDD])
    return {"time": time, f"v({name}_clk)": clock, f"v({name}_q)": np.interp(time, q_times, q_levels)}


def test_clean_clock_edge():
    point = Point("CLK", "Q", "rise", CAPTURES_ONE, SLEW_NS, 0.001)
    timing = flop.evaluate(bench_of(), point, "u00", clock_vectors(picoseconds(1000), [200e-12, 300e-12], [0.0, VDD]))
    assert timing.output_edge == "rise"
    assert timing.delay_ns == pytest.approx(0.18, rel=1e-9)
    assert timing.transition_ns == pytest.approx(0.06, rel=1e-9)
    assert timing.settle_s == pytest.approx(179e-12, abs=1e-15)


@pytest.mark.parametrize("start, holds", [(0.011 * VDD, False), (0.009 * VDD, True)])
def test_q_must_sit_at_its_stored_rail_before_the_edge(start, holds):
    point = Point("CLK", "Q", "rise", CAPTURES_ONE, SLEW_NS, 0.001)
    vectors = clock_vectors(picoseconds(1000), [0.0, 200e-12, 300e-12], [start, start, VDD])
    if holds:
        assert flop.evaluate(bench_of(), point, "u00", vectors).delay_ns > 0
        return
    with pytest.raises(ArcError, match="before the edge, not at its rail .* did not hold"):
        flop.evaluate(bench_of(), point, "u00", vectors)


@pytest.mark.parametrize("end, settles", [(0.989 * VDD, False), (0.991 * VDD, True)])
def test_q_must_end_within_1_percent_of_its_new_rail(end, settles):
    point = Point("CLK", "Q", "rise", CAPTURES_ONE, SLEW_NS, 0.001)
    vectors = clock_vectors(picoseconds(1000), [200e-12, 300e-12], [0.0, end])
    if settles:
        assert flop.evaluate(bench_of(), point, "u00", vectors).transition_ns > 0
        return
    with pytest.raises(NotSettled, match="Q ends at"):
        flop.evaluate(bench_of(), point, "u00", vectors)


def test_missing_crossing_fails():
    point = Point("CLK", "Q", "rise", CAPTURES_ONE, SLEW_NS, 0.001)
    vectors = clock_vectors(picoseconds(1000), [200e-12, 300e-12], [0.0, VDD])
    vectors["v(u00_clk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(ArcError, match="input never crosses"):
        flop.evaluate(bench_of(), point, "u00", vectors)


def test_missing_vector_fails():
    point = Point("CLK", "Q", "rise", CAPTURES_ONE, SLEW_NS, 0.001)
    vectors = clock_vectors(picoseconds(1000), [200e-12, 300e-12], [0.0, VDD])
    del vectors["v(u00_q)"]
    with pytest.raises(ArcError, match=r"no vector v\(u00_q\)"):
        flop.evaluate(bench_of(), point, "u00", vectors)


def held_vectors(bench, offsets=None, end_s=flop.HOLD_S):
    time = np.linspace(0, end_s, 101)
    vectors = {"time": time}
    for index, (stored, _, _) in enumerate(flop.held_cases(bench.cell)):
        level = np.full_like(time, stored * VDD)
        level[50] += (offsets or {}).get(index, 0.0)
        vectors[f"v({benches.instance_name(index)}_q)"] = level
    return vectors


def test_hold_cases_ask_for_the_other_state():
    cell = cells.cell("sdfrtp_1")
    found = flop.held_cases(cell)
    assert [(stored, clock) for stored, clock, _ in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for stored, clock, inputs in found:
        assert inputs["CLK"] == clock and inputs["RESET_B"] == 1
        assert cells.state_after(cell, inputs, stored, clocked=True) == 1 - stored


@pytest.mark.parametrize("offset, fails", [(0.011 * VDD, True), (0.009 * VDD, False), (-0.011 * VDD, True)])
def test_hold_check_just_either_side_of_1_percent(offset, fails):
    bench = bench_of()
    index = 1 if offset > 0 else 2
    found = flop.held_failures(bench, held_vectors(bench, {index: offset}))
    assert len(found) == int(fails)
    if fails:
        assert found[0].startswith(f"u0{index} (stored Q={index // 2}")


def test_hold_check_of_a_short_run_fails():
    bench = bench_of()
    with pytest.raises(StateError, match="short of 5 ns"):
        flop.held_failures(bench, held_vectors(bench, end_s=1e-9))


def test_hold_check_of_a_missing_or_garbled_vector_fails():
    bench = bench_of()
    vectors = held_vectors(bench)
    del vectors["v(u03_q)"]
    with pytest.raises(ArcError, match=r"no vector v\(u03_q\)"):
        flop.held_failures(bench, vectors)
    vectors = held_vectors(bench)
    vectors["v(u01_q)"] = vectors["v(u01_q)"][:-5]
    with pytest.raises(StateError, match="holds 96 points"):
        flop.held_failures(bench, vectors)


# worst check and axes

def check(error_ps, simulated_ns):
    return {"error_ps": error_ps, "ngspice_ns": simulated_ns}


def test_worst_check_in_either_order():
    near, far = check(1.5, 0.02), check(4.0, 0.1)     # 75% and 80% of their bounds
    assert arcrun.worst_check([near, far]) is far
    assert arcrun.worst_check([far, near]) is far


def test_worst_check_tie_keeps_the_first_and_nothing_fails():
    first, second = check(-1.0, 0.01), check(1.0, 0.02)
    assert arcrun.worst_check([first, second]) is first
    assert arcrun.worst_check([second, first]) is second
    with pytest.raises(characterise.CharacterisationError):
        arcrun.worst_check([])


def test_clear_axes_are_the_kits_and_it_has_no_rise_tables():
    cell = cells.cell("sdfrtp_1")
    (arc,) = [arc for arc in arcs.derive_arcs(cell) if arc.timing_type == "clear"]
    index_1, index_2 = flop.axes_of(cell, arc, ["cell_fall", "fall_transition"], "tt")
    assert (len(index_1), len(index_2)) == (7, 7)
    assert index_1[0] == 0.01 and index_2[-1] == 0.183115
    with pytest.raises(KitError, match="no cell_rise table from RESET_B to Q"):
        flop.axes_of(cell, arc, ["cell_rise", "cell_fall"], "tt")


# the whole flow with ngspice replaced

def fake_run_points(bench, points, cache, workers, tally, settle=None):
    """Delays smooth in slew and load, a little slower in one state (D=1 with SCE low)."""
    found = {}
    for point in points:
        slower = 0.01 if dict(point.state).get("SCE") == 0 and dict(point.state).get("D") == 1 else 0.0
        delay = 0.25 + slower + 0.3 * point.slew_ns + 6.0 * point.load_pf
        found[point] = Timing(delay, 0.03 + 8.0 * point.load_pf, flop.output_edge(bench.cell, point), 1e-10, 1e-9)
    return found


def test_json_of_both_arcs(monkeypatch, tmp_path):
    monkeypatch.setattr(flop, "run_points", fake_run_points)
    monkeypatch.setattr(flop, "check_state_setting", lambda *arguments: "set by hand")
    results = flop.characterise_flop(bench_of(), tmp_path, 1, {})

    clock, clear = results
    assert (clock["related_pin"], clock["timing_type"], clock["timing_sense"]) == ("CLK", "rising_edge", "non_unate")
    assert (clear["related_pin"], clear["timing_type"], clear["timing_sense"]) == ("RESET_B", "clear", "positive_unate")
    assert sorted(clock["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert sorted(clear["tables"]) == ["cell_fall", "fall_transition"]
    for result in results:
        assert result["state_setting"] == "set by hand"
        assert result["load_offset_pf"] == 0.0 and result["passes"]
        assert result["index_1"] == result["kit_index_1"] and len(result["index_2"]) == 7
        assert np.array(result["tables"]["cell_fall"]).shape == (7, 7)
    # equal delays keep the first state in candidate order
    assert clock["chosen"] == {"rise": ["rise [D=1 IQ=0 RESET_B=1 SCD=0 SCE=0]"],
                               "fall": ["rise [D=0 IQ=1 RESET_B=1 SCD=0 SCE=0]"]}
    assert clear["chosen"] == {"fall": ["fall [CLK=0 D=1 IQ=1 SCD=0 SCE=0]"]}
    assert len(clock["ranking"]["rise"]) == 5 and len(clear["ranking"]["fall"]) == 5


def test_curved_delay_gains_load_points(monkeypatch, tmp_path):
    def curved(bench, points, cache, workers, tally, settle=None):
        return {point: Timing(0.2 + 40.0 * point.load_pf ** 1.5, 0.03, flop.output_edge(bench.cell, point), 1e-10, 1e-9)
                for point in points}

    monkeypatch.setattr(flop, "run_points", curved)
    monkeypatch.setattr(flop, "check_state_setting", lambda *arguments: "set by hand")
    clear = flop.characterise_flop(bench_of(), tmp_path, 1, {})[1]
    assert clear["added"]["index_2"] and not clear["added"]["index_1"]
    assert set(clear["kit_index_2"]) < set(clear["index_2"])
    assert clear["passes"]


# ngspice

@pytest.fixture(scope="module")
def subset(tmp_path_factory):
    out = tmp_path_factory.mktemp("models") / "tt" / "sky130_subset.lib.spice"
    return models.write_subset([built_netlist(column) for column in ("extracted", "plain")], out, corner="tt")


@pytest.mark.ngspice
@pytest.mark.parametrize("column", ["plain", "extracted"])
def test_stored_state_holds_with_the_clock_idle(column, subset, tmp_path):
    bench = benches.bench_for("sdfrtp_1", column, "tt", NETLISTS, subset)
    tally = {}
    text = flop.check_state_setting(bench, tmp_path, 1, tally)
    assert tally["decks"] == 1 and tally["instances"] == 4
    assert "net84" in text and (column == "plain" or EXTRACTED_NETS["S0"] in text)


def swapped(first, second):
    real = flop.storage_nodes

    def wrong(cell_name, netlist):
        nodes = dict(real(cell_name, netlist))
        nodes[first], nodes[second] = nodes[second], nodes[first]
        return nodes
    return wrong


@pytest.mark.ngspice
@pytest.mark.parametrize("first, second, failing", [
    ("net84", "S0", ["u00", "u01", "u02", "u03"]),
    ("M1", "M0", ["u01", "u03"]),          # the master is set only with CLK high
])
def test_wrong_storage_nodes_fail_the_hold(first, second, failing, subset, monkeypatch, tmp_path):
    bench = benches.bench_for("sdfrtp_1", "extracted", "tt", NETLISTS, subset)
    monkeypatch.setattr(flop, "storage_nodes", swapped(first, second))
    result = runner.run(flop.held_job(bench, f"{first} and {second} swapped"), tmp_path)
    assert [failure.split()[0] for failure in flop.held_failures(bench, result.vectors)] == failing


@pytest.mark.ngspice
def test_half_step_moves_delay_and_transition_less_than_half_a_percent(subset, tmp_path):
    bench = benches.bench_for("sdfrtp_1", "extracted", "tt", NETLISTS, subset)
    captures_zero = (("D", 0), ("IQ", 1), ("RESET_B", 1), ("SCD", 0), ("SCE", 0))
    points = []
    for pin, edge, state in (("CLK", "rise", CAPTURES_ONE), ("CLK", "rise", captures_zero),
                             ("RESET_B", "fall", CLEARS_ONE)):
        (arc,) = [arc for arc in arcs.derive_arcs(bench.cell) if (arc.related_pin, arc.output) == (pin, "Q")]
        written = ["cell_fall", "fall_transition"] if arc.timing_type == "clear" else list(arcrun.TABLES["rise"])
        slews, loads = flop.axes_of(bench.cell, arc, written, "tt")
        points += [Point(pin, "Q", edge, state, slew, load) for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1]))]

    built = flop.run_points(bench, points, tmp_path, None, {})
    halved = flop.run_points(dataclasses.replace(bench, step_scale=0.5), points, tmp_path, None, {})

    moved = []
    for point in points:
        for quantity in ("delay_ns", "transition_ns"):
            coarse, fine = getattr(built[point], quantity), getattr(halved[point], quantity)
            change = abs(coarse - fine) / abs(fine)
            if change >= STEP_CHANGE:
                moved.append(f"{point.describe(bench.cell.name)} {quantity}: {coarse:.6g} at the built step, "
                             f"{fine:.6g} at half of it ({100 * change:.3f}%)")
    assert not moved, "\n".join(moved)
