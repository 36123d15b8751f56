from pincouple.pincap import kitproof, report
from tests.test_liberty_flop import made_up


def buffer_with_notes():
    measurement = made_up("ebufn_4", ["A", "TE_B", "Z"], driven=("Z",))
    measurement["left_out_states"] = [{"pin": "Z", "edge": "rise", "state": {"A": 0, "TE_B": 0},
                                       "reason": "Z is driven (TE_B is false)"}]
    tail = next(record for record in measurement["records"] if record["pin"] == "Z" and record["slew_ns"] == 0.15)
    tail["tail"] = {"note": "the whole-swing charge moves", "end_current_a": 3.55e-8}
    measurement["tally"] = {"decks": 2, "largest_raw_bytes": 1000}
    measurement["models"] = "/somewhere/sky130_subset.lib.spice"
    return measurement


def proof_of(measurement):
    caps = {pin: {"capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
            for pin in ("A", "TE_B", "Z")}
    errors = kitproof.kit_errors(measurement, caps, 1e-12)
    return dict(kitproof.verdicts(errors, 10.0), errors=errors)


def test_report_lists_left_out_states_runs_with_a_tail_and_pins_without_a_held_value():
    measurement = buffer_with_notes()
    text = report.render([measurement], {"extracted": proof_of(measurement)})
    assert "| ebufn_4 | Z | rise | A=0 TE_B=0 | Z is driven (TE_B is false) |" in text
    assert "| ebufn_4 | extracted | Z | rise | none | 0.15 | 4.150 | 5.000 | 3.55e-08 A |" in text
    assert "| ebufn_4 | extracted | Z | rise | none | 4.150 | " in text and "| none | none |" in text
    # the Miller fault pin is chosen among pins that have a held value
    fault_row = next(line for line in text.splitlines() if line.startswith("| extracted | ebufn_4"))
    assert " Z " not in fault_row.split("|")[2]


def test_report_takes_the_histogram_section_and_refuses_an_empty_one():
    import pytest

    measurement = buffer_with_notes()
    section = ["## Kit error by pin class", "", "| counts |"]
    text = report.render([measurement], {"extracted": proof_of(measurement)}, section)
    assert "## Kit error by pin class\n\n| counts |" in text
    assert text.index("## Kit error by pin class") < text.index("## Written values and range over slew")
    for broken in ([], ["| counts |"]):
        with pytest.raises(ValueError, match="histogram section"):
            report.render([measurement], {"extracted": proof_of(measurement)}, broken)
