import copy
from pathlib import Path

import numpy as np
import pytest

from pincouple.liberty import readback
from pincouple.liberty.writer import cell_group, header_lines
from pincouple.pincap.kitproof import ProofError, limit_pct, verdicts
from pincouple.pincap.method import MeasurementError, first_crossing
from pincouple.pincap.summary import summarize, switching_outputs

CASES = Path(__file__).parent / "cases" / "liberty"
GRID = [0.01, 0.04, 0.15, 0.5, 1.5]


def measurement(values=None):
    """clkinv_8 records with made-up values: free rise at the grid slews, held 1 fF lower."""
    values = values or {0.01: 18.0, 0.04: 21.0, 0.15: 23.0, 0.5: 25.0, 1.5: 24.0}
    records = []
    for edge, offset in (("rise", 0.0), ("fall", -5.0)):
        for slew, value in values.items():
            for mode, shift in (("free", 0.0), ("clamped", -1.0)):
                records.append({"pin": "A", "edge": edge, "state": {}, "mode": mode, "slew_ns": slew,
                                "threshold_ff": value + offset + shift, "swing_ff": 24.0 + shift * 3,
                                "switching": True, "outputs_before": {}, "outputs_after": {}})
    return {"cell": "sky130_fd_sc_hd__clkinv_8", "column": "extracted", "corner": "tt", "written_slew_ns": 0.15,
            "slew_grid_ns": GRID, "written_states": {"A/rise": {}, "A/fall": {}}, "records": records}


# summary


def test_range_is_least_and_greatest_in_either_order():
    forward = summarize(measurement())["pins"]["A"]["rise"]
    backward = summarize(measurement(dict(reversed(list({0.01: 18.0, 0.04: 21.0, 0.15: 23.0, 0.5: 25.0, 1.5: 24.0}.items())))))
    assert forward["range_ff"] == [18.0, 25.0] == backward["pins"]["A"]["rise"]["range_ff"]
    assert forward["value_ff"] == 23.0 and forward["held_ff"] == 22.0
    assert forward["share"] == pytest.approx(1 / 23)


def test_missing_record_fails():
    broken = measurement()
    broken["records"] = [r for r in broken["records"] if not (r["slew_ns"] == 0.5 and r["mode"] == "clamped")]
    with pytest.raises(MeasurementError, match="no record"):
        summarize(broken)


def test_duplicate_record_fails():
    broken = measurement()
    broken["records"].append(copy.deepcopy(broken["records"][0]))
    with pytest.raises(MeasurementError, match="two records"):
        summarize(broken)


# threshold crossing, off the grid and in the last interval


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_interpolates_in_the_last_interval(rising):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.1, 0.2, 1.0]) if rising else np.array([1.0, 0.9, 0.8, 0.0])
    assert first_crossing(time, voltage, 0.5, 0.0) == pytest.approx(2.375)


@pytest.mark.parametrize("before, after, moving", [
    ({"COUT": 0, "SUM": 1}, {"COUT": 0, "SUM": 0}, ["SUM"]),
    ({"COUT": 0, "SUM": 1}, {"COUT": 1, "SUM": 0}, ["COUT", "SUM"]),
    ({"SUM": 1, "COUT": 0}, {"SUM": 1, "COUT": 1}, ["COUT"]),
    ({"COUT": 1, "SUM": 1}, {"COUT": 1, "SUM": 1}, []),
])
def test_switching_outputs_of_a_two_output_cell(before, after, moving):
    assert switching_outputs({"outputs_before": before, "outputs_after": after}) == moving


def test_switching_outputs_with_an_output_missing_fails():
    with pytest.raises(MeasurementError, match="differ"):
        switching_outputs({"outputs_before": {"COUT": 0, "SUM": 1}, "outputs_after": {"SUM": 0}})
    with pytest.raises(KeyError):
        switching_outputs({"outputs_before": {"SUM": 1}})


def test_crossing_that_never_happens_fails():
    with pytest.raises(MeasurementError):
        first_crossing(np.arange(4.0), np.zeros(4), 0.5, 0.0)


# kit proof verdicts


def rows(cell, errors):
    return [{"cell": cell, "error": error} for error in errors]


@pytest.mark.parametrize("order", [1, -1])
def test_cell_just_past_the_limit_is_left_out(order):
    errors = rows("good", [0.24, -0.2499, 0.1]) + rows("bad", [-0.2501, 0.26, 0.3])
    result = verdicts(errors[::order], 25.0)
    assert result["written"] == ["good"] and result["left_out"] == ["bad"]
    assert result["median_pct"] == pytest.approx(24.0) and result["passes"]


def test_column_with_nothing_written_does_not_pass():
    result = verdicts(rows("bad", [0.3, 0.4]), 25.0)
    assert result["written"] == [] and not result["passes"]
    with pytest.raises(ProofError):
        verdicts([], 25.0)


def test_limits_come_from_the_locked_file(tmp_path):
    assert limit_pct("extracted") == 10 and limit_pct("plain") == 25
    with pytest.raises(ProofError):
        limit_pct("nokit")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[limits\n")
    with pytest.raises(ProofError):
        limit_pct("plain", garbled)


# Liberty readback


class Header:
    """Just what header_lines reads, with made-up values."""

    technology, delay_model = "cmos", "table_lookup"
    time_unit, voltage_unit, current_unit = "1ns", "1V", "1mA"
    leakage_power_unit, pulling_resistance_unit = "1nW", "1kohm"
    capacitive_load_unit = (1.0, "pf")
    thresholds = {"input_threshold_pct_rise": 50.0}
    slew_derate_from_library = 1.0
    nom_process, nom_temperature, nom_voltage = 1.0, 25.0, 1.8
    voltage_map = {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}
    default_operating_conditions = "tt_025C_1v80"
    operating_conditions = {"tt_025C_1v80": {"process": 1.0, "temperature": 25.0, "voltage": 1.8, "tree_type": "balanced_tree"}}


def write_library(tmp_path, group_text):
    path = tmp_path / "sample.lib"
    path.write_text("\n".join(header_lines(Header, "sample")) + "\n" + group_text + "}\n")
    return path


def test_readback_of_a_clean_library_passes(tmp_path):
    path = write_library(tmp_path, cell_group(measurement(), 1e-12))
    assert readback.compare(path, [measurement()], []) == []
    text = path.read_text()
    assert "rise_capacitance : 0.0230000;" in text and "fall_capacitance : 0.0180000;" in text
    assert "rise_capacitance_range (0.0180000, 0.0250000);" in text and "capacitance : 0.0205000;" in text


def test_readback_catches_a_change_just_past_the_printed_precision(tmp_path):
    path = write_library(tmp_path, cell_group(measurement(), 1e-12))
    path.write_text(path.read_text().replace("rise_capacitance : 0.0230000;", "rise_capacitance : 0.0230001;"))
    problems = readback.compare(path, [measurement()], [])
    assert len(problems) == 1 and "rise_capacitance" in problems[0]


def test_readback_catches_swapped_edges_and_units(tmp_path):
    path = write_library(tmp_path, cell_group(measurement(), 1e-12))
    text = path.read_text()
    swapped = text.replace("rise_capacitance : 0.0230000;", "rise_capacitance : 0.0180000;").replace(
        "fall_capacitance : 0.0180000;", "fall_capacitance : 0.0230000;")
    path.write_text(swapped)
    assert len(readback.compare(path, [measurement()], [])) == 2
    path.write_text(text.replace('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")'))
    assert len(readback.compare(path, [measurement()], [])) == 7


def test_readback_finds_a_state_with_a_greater_value(tmp_path):
    other = measurement()
    for record in copy.deepcopy(other["records"]):
        record["state"] = {"B": 1}
        record["threshold_ff"] += 0.5
        other["records"].append(record)
    path = write_library(tmp_path, cell_group(measurement(), 1e-12))
    problems = readback.compare(path, [other], [])
    assert problems and "another state" in problems[0]


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("            fall_capacitance : 0.0180000;\n", ""), "fall_capacitance is missing"),
        (lambda text: text.replace("rise_capacitance : 0.0230000;", "rise_capacitance : 0.02x;"), "fits no Liberty form|not a number"),
        (lambda text: text.replace("fall_capacitance_range (0.0130000, 0.0200000);", "fall_capacitance_range (0.013);"), "range"),
        (lambda text: text.replace('capacitive_load_unit (1, "pf");', ""), "capacitive_load_unit"),
    ],
)
def test_garbled_library_fails(tmp_path, edit, message):
    path = write_library(tmp_path, cell_group(measurement(), 1e-12))
    path.write_text(edit(path.read_text()))
    with pytest.raises(Exception, match=message):
        problems = readback.compare(path, [measurement()], [])
        if problems:
            raise readback.ReadbackError("; ".join(problems))


def test_left_out_cell_must_be_absent(tmp_path):
    path = write_library(tmp_path, cell_group(measurement(), 1e-12))
    assert readback.compare(path, [measurement()], ["sky130_fd_sc_hd__clkinv_8"])
    empty = write_library(tmp_path, "")
    assert readback.compare(empty, [measurement()], ["sky130_fd_sc_hd__clkinv_8"]) == []
    assert readback.compare(empty, [measurement()], [])
