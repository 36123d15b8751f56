import itertools
from pathlib import Path

import pytest

from pincouple import cells, kit
from pincouple.liberty import readback, writer
from pincouple.timing import arcrun, arcs, characterise
from pincouple.timing import bench as benches

SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.01, 0.05, 0.1)


def bench_of(name):
    return benches.Bench(cell=cells.cell(name), column="extracted", corner="tt", netlist=Path("unused.spice"),
                         models=Path("unused.lib.spice"), vdd=1.8, temp=25.0, thresholds={})


def fake_runner(delays):
    """Stands in for benches.run_points: delays maps a side state (as a tuple of levels in the
    candidate's order) to (base, per pF, per ns) in ns; bilinear, so no check between points misses."""
    calls = []

    def run_points(bench, points, cache, workers, tally, settle=None):
        calls.append(len(points))
        found = {}
        for point in points:
            base, per_pf, per_ns = delays[tuple(value for _, value in point.state)]
            delay = base + per_pf * point.load_pf + per_ns * point.slew_ns
            transition = 0.02 + 2 * per_pf * point.load_pf + 0.3 * point.slew_ns
            if point.edge == "fall":
                delay, transition = delay + 0.003, transition + 0.002
            output_edge = benches.output_edge(bench.cell, point)
            found[point] = benches.Timing(delay, transition, output_edge, 1e-10, 1e-9)
        return found

    return run_points, calls


# a2bb2oi_1 B1 to Y inverts in three side states of (A1_N, A2_N, B2): (0, 1, 1), (1, 0, 1) and (1, 1, 1)
CROSSING = {(0, 1, 1): (0.10, 1.0, 0.05), (1, 0, 1): (0.12, 0.5, 0.05), (1, 1, 1): (0.05, 0.2, 0.05)}
SWAPPED = {(0, 1, 1): (0.12, 0.5, 0.05), (1, 0, 1): (0.10, 1.0, 0.05), (1, 1, 1): (0.05, 0.2, 0.05)}
ONE_SLOWEST = {(0, 1, 1): (0.10, 1.0, 0.05), (1, 0, 1): (0.30, 1.2, 0.06), (1, 1, 1): (0.05, 0.2, 0.05)}


def run_b1(monkeypatch, tmp_path, delays):
    run_points, _ = fake_runner(delays)
    monkeypatch.setattr(benches, "run_points", run_points)
    arc = arcs.Arc("B1", "Y", "negative_unate", "combinational")
    return arcrun.characterise_arc(bench_of("a2bb2oi_1"), arc, SLEWS, LOADS, tmp_path, 1, {})


@pytest.mark.parametrize("delays", [CROSSING, SWAPPED])
def test_states_whose_delays_cross_give_a_group_each(monkeypatch, tmp_path, delays):
    groups = run_b1(monkeypatch, tmp_path, delays)
    assert [group["when"] for group in groups] == ["!A1_N&A2_N&B2", "A1_N&!A2_N&B2", "A1_N&A2_N&B2"]
    assert [group["sdf_cond"] for group in groups][0] == "A1_N == 1'b0 && A2_N == 1'b1 && B2 == 1'b1"
    assert {group["grouping"] for group in groups} == {"per state"}
    assert all(group["timing_sense"] == "negative_unate" and group["passes"] for group in groups)

    # each group's tables are its own state's, and the third state is slowest nowhere
    for group in groups:
        base, per_pf, per_ns = delays[tuple(group["state"][name] for name in ("A1_N", "A2_N", "B2"))]
        assert group["tables"]["cell_fall"][0][2] == pytest.approx(base + per_pf * LOADS[2] + per_ns * SLEWS[0])
        assert group["tables"]["cell_rise"][2][0] == pytest.approx(base + 0.003 + per_pf * LOADS[0] + per_ns * SLEWS[2])
    assert [group["slowest_points"] > 0 for group in groups] == [True, True, False]
    assert [group["written"] for group in groups] == [True, True, False]


def test_one_state_slowest_everywhere_gives_one_group(monkeypatch, tmp_path):
    [group] = run_b1(monkeypatch, tmp_path, ONE_SLOWEST)
    assert "when" not in group and "sdf_cond" not in group and group["grouping"] == "one group"
    assert group["chosen"] == {"fall": ["rise [A1_N=1 A2_N=0 B2=1]"], "rise": ["fall [A1_N=1 A2_N=0 B2=1]"]}
    assert group["tables"]["cell_fall"][1][1] == pytest.approx(0.30 + 1.2 * LOADS[1] + 0.06 * SLEWS[1])


# fa_2 A to SUM follows A where B equals CIN and inverts it where they differ
def run_sum(monkeypatch, tmp_path, delays):
    run_points, _ = fake_runner(delays)
    monkeypatch.setattr(benches, "run_points", run_points)
    arc = arcs.Arc("A", "SUM", "non_unate", "combinational")
    return arcrun.characterise_arc(bench_of("fa_2"), arc, SLEWS, LOADS, tmp_path, 1, {})


def test_non_unate_arc_is_a_positive_and_a_negative_group(monkeypatch, tmp_path):
    delays = {(0, 0): (0.10, 1.0, 0.05), (1, 1): (0.20, 1.1, 0.05), (0, 1): (0.30, 1.0, 0.05), (1, 0): (0.05, 0.9, 0.05)}
    groups = run_sum(monkeypatch, tmp_path, delays)
    assert [(group["timing_sense"], group.get("when")) for group in groups] == [
        ("positive_unate", None), ("negative_unate", None)]
    assert groups[0]["chosen"]["rise"] == ["rise [B=1 CIN=1]"]
    assert groups[1]["chosen"]["rise"] == ["fall [B=0 CIN=1]"]


def test_non_unate_arc_splits_only_the_sense_whose_slowest_state_changes(monkeypatch, tmp_path):
    delays = {(0, 0): (0.10, 1.0, 0.05), (1, 1): (0.12, 0.5, 0.05), (0, 1): (0.30, 1.0, 0.05), (1, 0): (0.05, 0.9, 0.05)}
    groups = run_sum(monkeypatch, tmp_path, delays)
    assert [(group["timing_sense"], group.get("when")) for group in groups] == [
        ("positive_unate", "!B&!CIN"), ("positive_unate", "B&CIN"), ("negative_unate", None)]


def every_vector(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


@pytest.mark.parametrize("name, pin, output, delays", [
    ("a2bb2oi_1", "B1", "Y", CROSSING),
    ("fa_2", "A", "SUM", {(0, 0): (0.10, 1.0, 0.05), (1, 1): (0.12, 0.5, 0.05), (0, 1): (0.1, 1.0, 0.05),
                          (1, 0): (0.12, 0.5, 0.05)}),
])
def test_every_when_agrees_with_the_function(monkeypatch, tmp_path, name, pin, output, delays):
    run_points, _ = fake_runner(delays)
    monkeypatch.setattr(benches, "run_points", run_points)
    cell = cells.cell(name)
    arc = next(arc for arc in arcs.derive_arcs(cell) if (arc.related_pin, arc.output) == (pin, output))
    groups = arcrun.characterise_arc(bench_of(name), arc, SLEWS, LOADS, tmp_path, 1, {})
    assert all("when" in group for group in groups)
    for group in groups:
        holds = [vector for vector in every_vector(cell)
                 if all(vector[side] == level for side, level in group["state"].items())]
        assert len(holds) == 2
        low, high = (cells.outputs_for(cell, {**holds[0], pin: level})[output] for level in (0, 1))
        assert (low, high) == ((0, 1) if group["timing_sense"] == "positive_unate" else (1, 0))
        for vector in every_vector(cell):
            named = dict(vector)
            truth = all(named[side] == level for side, level in group["state"].items())
            assert cells.evaluate(group["when"], named) == truth


def test_when_names_the_side_pins_in_port_order():
    cell = cells.cell("a2bb2oi_1")
    state = (("A1_N", 1), ("A2_N", 0), ("B2", 1))
    assert arcrun.when_of(cell, state) == "A1_N&!A2_N&B2"
    assert arcrun.sdf_cond_of(cell, state) == "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1"


# Liberty of the per-state groups

def library_of(groups, tmp_path):
    header = kit.read_header(kit.shipped_liberty())
    cell = cells.cell("a2bb2oi_1")
    lines = [f'    cell ("{cell.name}") {{', "        area : 8.7584;"]
    for port in cell.ports:
        if port in cell.power:
            lines += [f'        pg_pin ("{port}") {{', f'            pg_type : "{writer.PG_TYPES[port]}";',
                      f'            voltage_name : "{port}";', "        }"]
    values = {"capacitance": 0.002, "rise": 0.002, "fall": 0.002, "rise_range": [0.002, 0.002],
              "fall_range": [0.002, 0.002]}
    for pin in cell.inputs:
        lines += writer.pin_group(pin, values, "        ")
    lines += ['        pin ("Y") {', '            direction : "output";',
              f'            function : "{cell.functions["Y"]}";', '            related_ground_pin : "VGND";',
              '            related_power_pin : "VPWR";']
    for group in groups:
        lines += writer.timing_lines(group, "            ")
    lines += ["        }", "    }"]
    body = "\n".join(lines) + "\n"
    path = tmp_path / "groups.lib"
    path.write_text("\n".join(writer.header_lines(header, "groups") + writer.template_lines(body)) + "\n" + body + "}\n")
    return path


def test_per_state_groups_are_written_read_back_and_compared_with_their_own_state(monkeypatch, tmp_path):
    groups = run_b1(monkeypatch, tmp_path, CROSSING)
    path = library_of(groups, tmp_path)
    text = path.read_text()
    assert text.count('when : "') == 3 and text.count('sdf_cond : "') == 3
    result = {"cell": "sky130_fd_sc_hd__a2bb2oi_1", "column": "extracted", "arcs": groups}
    assert readback.compare_timing(path, [result], []) == []

    # a group compared with another state's tables fails at that group
    exchanged = [dict(group) for group in groups]
    exchanged[0]["tables"], exchanged[1]["tables"] = groups[1]["tables"], groups[0]["tables"]
    problems = readback.compare_timing(path, [dict(result, arcs=exchanged)], [])
    assert problems and all("when !A1_N&A2_N&B2" in problem or "when A1_N&!A2_N&B2" in problem for problem in problems)


def test_opensta_reads_per_state_groups_without_a_warning(monkeypatch, tmp_path, opensta):
    path = library_of(run_b1(monkeypatch, tmp_path, CROSSING), tmp_path)
    opensta(tmp_path, path)


def test_report_lists_every_group_with_its_state_and_slowest_points(monkeypatch, tmp_path):
    from pincouple.timing import report

    groups = run_b1(monkeypatch, tmp_path, CROSSING)
    keyed = {("sky130_fd_sc_hd__a2bb2oi_1", "extracted", report.arc_text(group)): group for group in groups}
    lines = report.state_section(keyed)
    rows = [line for line in lines if line.startswith("| a2bb2oi_1 |")]
    assert len(rows) == 3
    assert rows[0].startswith("| a2bb2oi_1 | B1 to Y | extracted | 3 | per state | "
                              "when !A1_N&A2_N&B2 | A1_N=0 A2_N=1 B2=1 | A1_N=0 A2_N=1 B2=1 |")
    assert rows[2].endswith("| 0 |")
    assert "### a2bb2oi_1 B1 to Y, extracted" in lines


def test_run_list_prices_a_group_for_every_state():
    from pincouple.timing import plan

    bench = bench_of("a2bb2oi_1")
    arc = arcs.Arc("B1", "Y", "negative_unate", "combinational")
    one = plan.first_pass(bench, arc, SLEWS, LOADS)
    every = plan.first_pass(bench, arc, SLEWS, LOADS, per_state=True)
    ranking = 3 * 2 * 5
    # the five ranking points lie on the grid, so the first state of each edge repeats them
    assert len(one) == ranking + 2 * (9 + 4) - 2 * 5
    assert len(every) == 3 * 2 * (9 + 4)


def test_groups_slowest_nowhere_are_kept_apart_in_either_order():
    plain = {"related_pin": "A", "timing_sense": "negative_unate"}
    slow = dict(plain, when="B", written=True)
    idle = dict(plain, when="!B", written=False)
    for order in ([plain, slow, idle], [idle, slow, plain]):
        written, unwritten = characterise.split_written(order)
        assert written == [group for group in order if group is not idle] and unwritten == [idle]


def test_report_names_the_states_that_have_no_group(monkeypatch, tmp_path):
    from pincouple.timing import report

    groups = run_b1(monkeypatch, tmp_path, CROSSING)
    written, unwritten = characterise.split_written(groups)
    keyed = {("sky130_fd_sc_hd__a2bb2oi_1", "extracted", report.arc_text(group)): group for group in written}
    lines = report.state_section(keyed, [("sky130_fd_sc_hd__a2bb2oi_1", "extracted", group) for group in unwritten])
    assert "| a2bb2oi_1 | B1 to Y | extracted | when A1_N&A2_N&B2 |" in lines
