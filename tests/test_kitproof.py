import pytest

from pincouple.pincap.kitproof import ProofError, kit_errors, verdicts


def rows(cell, errors):
    return [{"cell": cell, "error": error} for error in errors]


def measurement(rise_ff=2.0, fall_ff=1.5):
    """One pin A of a made-up cell, free and held, at the written slew only."""
    records = [
        {"pin": "A", "edge": edge, "state": {}, "mode": mode, "slew_ns": 0.15,
         "threshold_ff": value - shift, "swing_ff": value - shift, "switching": True,
         "outputs_before": {}, "outputs_after": {}}
        for edge, value in (("rise", rise_ff), ("fall", fall_ff))
        for mode, shift in (("free", 0.0), ("clamped", 0.25))
    ]
    return {"cell": "sky130_fd_sc_hd__casework_inv_1", "column": "extracted", "corner": "tt",
            "written_slew_ns": 0.15, "slew_grid_ns": [0.15],
            "written_states": {"A/rise": {}, "A/fall": {}}, "records": records}


# limits are "at most"

def test_cell_median_at_the_limit_is_written():
    errors = rows("edge", [0.25, -0.25, 0.1]) + rows("bad", [0.3, -0.3, 0.1])
    result = verdicts(errors, 25.0)
    assert result["cell_median_pct"]["edge"] == 25.0
    assert result["written"] == ["edge"] and result["left_out"] == ["bad"]


def test_column_median_at_the_limit_passes():
    result = verdicts(rows("edge", [0.25, -0.25, 0.25, 0.1]), 25.0)
    assert result["median_pct"] == 25.0
    assert result["passes"]


# kit values

def test_kit_errors_of_a_case_cell():
    caps = {"A": {"rise_capacitance": 0.0025, "fall_capacitance": 0.001}}
    errors = kit_errors(measurement(), caps, 1e-12)
    assert [(row["edge"], row["kit_ff"]) for row in errors] == [("rise", pytest.approx(2.5)), ("fall", pytest.approx(1.0))]
    assert [row["error"] for row in errors] == [pytest.approx(-0.2), pytest.approx(0.5)]


@pytest.mark.parametrize("value", [0.0, -0.001])
def test_kit_value_of_zero_or_less_fails(value):
    caps = {"A": {"rise_capacitance": value, "fall_capacitance": 0.001}}
    with pytest.raises(ProofError, match="A: the kit gives"):
        kit_errors(measurement(), caps, 1e-12)
