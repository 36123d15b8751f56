import json
from pathlib import Path

import pytest

from pincouple.pincap.kitproof import ProofError
from pincouple.timing.kitproof import kit_group, main, pointwise_max, proof, read_results, verdicts, worst
from pincouple.timing.kittables import Table, TimingGroup

CASES = Path(__file__).parent / "cases" / "timing_report"
KIT = CASES / "kit.lib"


def case_proof(*names, column="extracted"):
    return proof(read_results([CASES / name for name in names]), column, kit_path=KIT)


def rows(errors, kind="delay", cell="sky130_fd_sc_hd__case_a21oi"):
    return [{"cell": cell, "kind": kind, "table": "cell_rise" if kind == "delay" else "rise_transition",
             "slew_index": 0, "load_index": index, "slew_ns": 0.1, "load_pf": 0.01 * (index + 1), "error": error}
            for index, error in enumerate(errors)]


# hand values of tests/cases/timing_report

def test_medians_of_the_extracted_case():
    result = case_proof("a21oi_extracted.json")
    assert result["points"] == 16
    assert result["delay_median_pct"] == pytest.approx(10.0)
    assert result["transition_median_pct"] == pytest.approx(4.0)
    assert result["both_median_pct"] == pytest.approx(5.5)
    assert result["limit_pct"] == 10.0 and result["passes"]
    cell = result["cells"]["sky130_fd_sc_hd__case_a21oi"]
    assert (cell["delay_median_pct"], cell["both_median_pct"]) == (pytest.approx(10.0), pytest.approx(5.5))


def test_added_points_are_never_compared():
    # every added point of the case holds 9.0 ns, which would be a 2000% error or more
    result = case_proof("a21oi_extracted.json")
    assert {(row["slew_ns"], row["load_pf"]) for row in result["errors"]} == {
        (0.1, 0.01), (0.1, 0.04), (0.4, 0.01), (0.4, 0.04)}
    assert max(abs(row["error"]) for row in result["errors"]) == pytest.approx(0.5)


def test_each_error_is_ours_less_kit_over_kit():
    errors = {(row["table"], row["slew_ns"], row["load_pf"]): row for row in case_proof("a21oi_extracted.json")["errors"]}
    row = errors[("cell_fall", 0.1, 0.04)]
    assert (row["ours_ns"], row["kit_ns"], row["kind"]) == (0.26, 0.2, "delay")
    assert row["error"] == pytest.approx(0.3)
    assert errors[("fall_transition", 0.4, 0.04)]["error"] == pytest.approx(0.5)
    assert errors[("rise_transition", 0.4, 0.04)]["kind"] == "transition"


def test_departures_of_the_extracted_case():
    result = case_proof("a21oi_extracted.json")
    slews = {row["values"][0]: row for row in result["slew_rows"]}
    assert slews[0.1]["delay_median_pct"] == pytest.approx(0.0)
    assert slews[0.1]["transition_median_pct"] == pytest.approx(3.0)
    assert slews[0.4]["delay_median_pct"] == pytest.approx(2.5)
    assert slews[0.4]["transition_median_pct"] == pytest.approx(2.0)
    loads = {row["values"][0]: row for row in result["load_columns"]}
    assert loads[0.01]["transition_median_pct"] == pytest.approx(3.0)
    assert loads[0.04]["delay_median_pct"] == pytest.approx(7.5)
    assert loads[0.04]["transition_median_pct"] == pytest.approx(0.0)
    assert [row["points"] for row in result["load_columns"]] == [8, 8]


def test_worst_points_of_the_extracted_case():
    worst_rows = case_proof("a21oi_extracted.json")["worst"]
    assert [(row["table"], row["slew_ns"], row["load_pf"]) for row in worst_rows[:4]] == [
        ("fall_transition", 0.4, 0.04), ("cell_fall", 0.1, 0.04), ("cell_rise", 0.1, 0.04), ("cell_fall", 0.4, 0.04)]
    assert len(worst_rows) == 5


def test_plain_case_against_its_own_limit():
    result = case_proof("a21oi_plain.json", column="plain")
    assert result["limit_pct"] == 25.0
    assert result["both_median_pct"] == pytest.approx(20.0)
    assert all(row["delay_median_pct"] == pytest.approx(-20.0) for row in result["slew_rows"])
    assert result["passes"]


# worst and limits

@pytest.mark.parametrize("errors", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_worst_is_the_largest_magnitude_in_any_order(errors):
    picked = worst(rows(errors), count=2)
    assert [row["error"] for row in picked] == [-0.3, 0.2]


@pytest.mark.parametrize("first, second", [(0.04, 0.05), (0.05, 0.04)])
def test_worst_of_two_unequal_values_in_either_order(first, second):
    assert worst(rows([first, second]), count=1)[0]["error"] == 0.05


def test_median_exactly_at_the_limit_passes():
    result = verdicts(rows([0.25, -0.25, 0.1, 0.3]), 25.0)
    assert result["both_median_pct"] == 25.0 and result["passes"]
    assert not verdicts(rows([0.25, -0.25, 0.1, 0.3]), 24.9)["passes"]


def test_limit_reached_through_float_rounding_passes():
    # (1.1 - 1.0) / 1.0 is a few ulp above 0.1
    error = (1.1 - 1.0) / 1.0
    assert error * 100 > 10.0
    assert verdicts(rows([error, error]), 10.0)["passes"]
    assert not verdicts(rows([0.1001, 0.1001]), 10.0)["passes"]


def test_cell_verdicts_stand_apart():
    result = verdicts(rows([0.05, 0.05], cell="a") + rows([0.3, 0.3, 0.3], cell="b"), 10.0)
    assert result["cells"]["a"]["passes"] and not result["cells"]["b"]["passes"]
    assert result["written"] == ["a"] and result["left_out"] == ["b"]
    assert result["all_cells_both_median_pct"] == pytest.approx(30.0)
    assert result["both_median_pct"] == pytest.approx(5.0) and result["passes"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_cell_just_past_the_limit_is_left_out_in_either_order(order):
    values = {"a": [0.1, 0.1], "b": [0.10001, 0.10001]}
    result = verdicts([row for cell in order for row in rows(values[cell], cell=cell)], 10.0)
    assert result["written"] == ["a"] and result["left_out"] == ["b"]


def test_column_with_nothing_written_does_not_pass():
    result = verdicts(rows([0.3, 0.3], cell="b"), 10.0)
    assert result["written"] == [] and not result["passes"]


def test_no_rows_fails():
    with pytest.raises(ProofError, match="no table value"):
        verdicts([], 10.0)


# kit values and shapes that must fail

@pytest.mark.parametrize("name, message", [
    ("zero_kit.json", r"case_zero B1 to Y cell_fall at 0.1 ns, 0.04 pF: the kit gives 0 ns"),
    ("negative_kit.json", r"case_negative B1 to Y fall_transition at 0.4 ns, 0.01 pF: the kit gives -0.01 ns"),
])
def test_kit_value_of_zero_or_less_fails(name, message):
    with pytest.raises(ProofError, match=message):
        case_proof(name)


def test_kit_point_missing_from_our_axis_fails():
    with pytest.raises(ProofError, match=r"case_a21oi B1 to Y cell_rise index_1: the kit's point 0.4 is not on our axis"):
        case_proof("a21oi_missing_point.json")


def test_unate_arc_against_a_split_kit_arc_fails():
    with pytest.raises(ProofError, match=r"case_xor2: the kit's negative_unate group of A to X has no group of ours"):
        case_proof("xor2_split.json")


# our groups of one sense, set against the kit's group of that sense as their pointwise maximum

def ours(delays, transitions, when=None, index_2=(0.01, 0.04)):
    arc = {"related_pin": "A", "output": "X", "timing_type": "combinational", "timing_sense": "positive_unate",
           "index_1": [0.1, 0.4], "index_2": list(index_2),
           "tables": {"cell_rise": delays, "rise_transition": transitions}}
    if when:
        arc.update(when=when, sdf_cond=f"{when} == 1'b1", state={when: 1})
    return arc


# the first state is slower at (0, 0) and (1, 1), the second at (0, 1) and (1, 0), and every corner differs
FIRST = ours([[0.10, 0.20], [0.35, 0.60]], [[0.01, 0.09], [0.03, 0.04]], when="B")
SECOND = ours([[0.09, 0.25], [0.40, 0.55]], [[0.05, 0.06], [0.07, 0.02]], when="C")


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_groups_of_one_sense_take_the_largest_value_at_each_point(order):
    merged = pointwise_max(list(order), "case")
    assert merged["tables"]["cell_rise"] == [[0.10, 0.25], [0.40, 0.60]]
    assert merged["tables"]["rise_transition"] == [[0.05, 0.09], [0.07, 0.04]]
    assert merged["groups"] == 2 and "when" not in merged and "sdf_cond" not in merged


def test_one_group_is_compared_as_it_is():
    assert pointwise_max([FIRST], "case") is FIRST


@pytest.mark.parametrize("groups, message", [
    ([], "no group to compare"),
    ([FIRST, ours([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3, 0.4]], when="C", index_2=(0.01, 0.05))],
     "different axes"),
    ([FIRST, {**SECOND, "tables": {"cell_rise": SECOND["tables"]["cell_rise"]}}], "different tables"),
])
def test_groups_that_cannot_be_merged_fail(groups, message):
    with pytest.raises(ProofError, match=message):
        pointwise_max(groups, "case")


def kit_split(sense, line):
    table = Table("cell_rise", "del_2_2", (0.1, 0.4), (0.01, 0.04), [[0.1, 0.2], [0.3, 0.4]], line)
    return TimingGroup("X", "A", "combinational", sense, None, {"cell_rise": table}, line)


POSITIVE = kit_split("positive_unate", 10)
NEGATIVE = kit_split("negative_unate", 20)


def test_kit_group_is_the_one_of_the_same_sense():
    arc = {"related_pin": "A", "output": "X", "timing_type": "combinational", "timing_sense": "negative_unate"}
    assert kit_group([POSITIVE, NEGATIVE], "sky130_fd_sc_hd__case_xor2", arc) is NEGATIVE
    assert kit_group([NEGATIVE, POSITIVE], "sky130_fd_sc_hd__case_xor2", arc) is NEGATIVE
    with pytest.raises(ProofError, match="0 of them negative_unate"):
        kit_group([POSITIVE], "sky130_fd_sc_hd__case_xor2", arc)
    with pytest.raises(ProofError, match="2 of them negative_unate"):
        kit_group([NEGATIVE, NEGATIVE], "sky130_fd_sc_hd__case_xor2", arc)


def test_kit_arc_missing_from_our_result_fails():
    with pytest.raises(ProofError, match="case_nand2: the kit's arc B to Y is missing from our result"):
        case_proof("nand2_one_arc.json")


def test_table_that_does_not_fit_its_axes_fails():
    with pytest.raises(ProofError, match="our cell_fall table does not fit its 3x3 axes"):
        case_proof("a21oi_short_table.json")


def test_wrong_column_fails():
    with pytest.raises(ProofError, match=r"columns \['extracted'\] .* expected plain"):
        case_proof("a21oi_extracted.json", column="plain")


def test_cell_given_twice_fails():
    with pytest.raises(ProofError, match="a cell is given twice"):
        case_proof("a21oi_extracted.json", "a21oi_extracted.json")


# input files

@pytest.mark.parametrize("name, message", [
    ("absent.json", "cannot read .*absent.json"),
    ("garbled.json", "garbled.json is not JSON"),
    ("a21oi_no_arcs.json", "a21oi_no_arcs.json lacks arcs"),
])
def test_missing_or_garbled_input_fails(name, message):
    with pytest.raises(ProofError, match=message):
        read_results([CASES / name])


@pytest.mark.parametrize("name", ["absent.json", "garbled.json", "a21oi_no_arcs.json"])
def test_command_fails_on_bad_input(name, tmp_path, capsys):
    out = tmp_path / "timing.json"
    assert main([str(CASES / name), "--column", "extracted", "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("timingproof: ")
    assert not out.exists()


def test_command_fails_without_the_kit_cell(tmp_path, capsys):
    # the command reads the shipped library, which has no case cells
    out = tmp_path / "timing.json"
    assert main([str(CASES / "a21oi_extracted.json"), "--column", "extracted", "--out", str(out)]) == 1
    assert "case_a21oi is not in" in capsys.readouterr().err
    assert not out.exists()


def test_proof_file_round_trips():
    result = case_proof("a21oi_extracted.json")
    assert json.loads(json.dumps(result)) == result


# three-state and constraint arcs

def disable_group(fall_values):
    axes = ((0.01, 0.5), (0.005, 0.05))
    tables = {"cell_rise": Table("cell_rise", "t", *axes, [[0.10, 0.11], [0.20, 0.21]], 10),
              "cell_fall": Table("cell_fall", "t", *axes, fall_values, 20)}
    return TimingGroup("Z", "TE_B", "three_state_disable", "positive_unate", None, tables, 5)


def disable_arc():
    return {"related_pin": "TE_B", "output": "Z", "timing_sense": "positive_unate", "timing_type": "three_state_disable",
            "index_1": [0.01, 0.5], "index_2": [0.005, 0.05],
            "tables": {"cell_rise": [[0.12, 0.11], [0.20, 0.24]], "cell_fall": [[0.05, 0.06], [0.07, 0.08]]}}


def test_disable_points_where_the_kit_is_not_positive_are_left_out_of_the_median():
    from pincouple.timing.kitproof import arc_errors
    rows, skipped = arc_errors("sky130_fd_sc_hd__ebufn_4", disable_arc(), disable_group([[-0.01, 0.0], [0.05, 0.04]]))
    assert [(row["table"], row["slew_ns"], row["load_pf"]) for row in skipped] == [
        ("cell_fall", 0.01, 0.005), ("cell_fall", 0.01, 0.05)]
    assert len(rows) == 6
    assert {(row["table"], row["slew_ns"], row["load_pf"]): round(row["error"], 9) for row in rows}[
        ("cell_rise", 0.5, 0.05)] == round(0.24 / 0.21 - 1, 9)
    # a delay arc of any other kind with a kit value that is not positive is an error
    other = dict(disable_arc(), timing_type="three_state_enable")
    with pytest.raises(ProofError, match="the kit gives -0.01 ns"):
        arc_errors("sky130_fd_sc_hd__ebufn_4", other, disable_group([[-0.01, 0.0], [0.05, 0.04]]))


def test_arc_with_a_table_the_kit_does_not_hold_fails():
    from pincouple.timing.kitproof import arc_errors
    arc = disable_arc()
    arc["tables"]["rise_transition"] = arc["tables"]["cell_rise"]
    with pytest.raises(ProofError, match="the kit has no rise_transition"):
        arc_errors("sky130_fd_sc_hd__ebufn_4", arc, disable_group([[0.05, 0.06], [0.05, 0.04]]))


def test_constraint_rows_are_differences_in_ps_at_every_kit_point():
    from pincouple.timing.kitproof import constraint_rows
    setup = TimingGroup("D", "CLK", "setup_rising", None, None, {
        "rise_constraint": Table("rise_constraint", "vio", (0.01, 1.5), (0.01, 1.5), [[0.10, 0.30], [0.05, 0.20]], 7)}, 3)
    pulse = TimingGroup("CLK", "CLK", "min_pulse_width", None, None, {
        "fall_constraint": Table("fall_constraint", "c", (0.01, 1.5), (), [[0.2, 2.5]], 9)}, 8)
    arc = {"related_pin": "CLK", "constrained": "D", "timing_type": "setup_rising", "index_1": [0.01, 0.5, 1.5],
           "index_2": [0.01, 1.5], "tables": {"rise_constraint": [[0.12, 0.28], [0.0, 0.0], [0.03, 0.21]]}}
    rows = constraint_rows("sky130_fd_sc_hd__sdfrtp_1", arc, [setup, pulse])
    assert [round(row["difference_ps"], 6) for row in rows] == [20.0, -20.0, -20.0, 10.0]
    width = {"related_pin": "CLK", "constrained": "CLK", "timing_type": "min_pulse_width", "index_1": [0.01, 1.5],
             "index_2": None, "tables": {"fall_constraint": [0.25, 2.4]}}
    assert [round(row["difference_ps"], 6) for row in constraint_rows("sky130_fd_sc_hd__sdfrtp_1", width, [setup, pulse])] == [
        50.0, -100.0]
    with pytest.raises(ProofError, match="the kit has 0 timing groups"):
        constraint_rows("sky130_fd_sc_hd__sdfrtp_1", dict(arc, timing_type="hold_rising"), [setup, pulse])
    with pytest.raises(ProofError, match="not on our axis"):
        constraint_rows("sky130_fd_sc_hd__sdfrtp_1", dict(arc, index_2=[0.02, 1.5]), [setup, pulse])


def test_kit_loads_below_the_own_capacitance_are_left_out_and_listed():
    from pincouple.timing.kitproof import arc_errors
    arc = dict(disable_arc(), timing_type="three_state_enable", index_2=[0.01, 0.05], below_own_pf=[0.005])
    rows, skipped = arc_errors("sky130_fd_sc_hd__ebufn_4", arc, disable_group([[0.04, 0.06], [0.05, 0.04]]))
    assert sorted({row["load_pf"] for row in rows}) == [0.05]
    assert len(skipped) == 4 and {row["reason"] for row in skipped} == {"below Z's own capacitance"}
    # a kit point missing from our axis for no listed reason is an error
    with pytest.raises(ProofError, match="not on our axis"):
        arc_errors("sky130_fd_sc_hd__ebufn_4", dict(arc, below_own_pf=[]), disable_group([[0.04, 0.06], [0.05, 0.04]]))
