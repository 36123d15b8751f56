import json

import pytest

from pincouple.pincap import directproof, kitproof, report
from tests.test_liberty_flop import made_up

CLKINV = "sky130_fd_sc_hd__clkinv_8"
EBUFN = "sky130_fd_sc_hd__ebufn_4"


def buffer_with_notes():
    measurement = made_up("ebufn_4", ["A", "TE_B", "Z"], driven=("Z",))
    measurement["left_out_states"] = [{"pin": "Z", "edge": "rise", "state": {"A": 0, "TE_B": 0},
                                       "reason": "Z is driven (TE_B is false)"}]
    tail = next(record for record in measurement["records"] if record["pin"] == "Z" and record["slew_ns"] == 0.15)
    tail["tail"] = {"note": "the whole-swing charge moves", "end_current_a": 3.55e-8}
    measurement["tally"] = {"decks": 2, "largest_raw_bytes": 1000}
    measurement["models"] = "/somewhere/sky130_subset.lib.spice"
    return measurement


def inverter():
    """clkinv_8 with A free at 2.15 fF rise and 1.65 fF fall, and held at 1.95 fF rise. A rise has
    the only Miller share of the whole-swing charge, (3 - 2) / 3."""
    measurement = made_up("clkinv_8", ["A"])
    for record in measurement["records"]:
        if record["mode"] == "clamped" and record["edge"] == "rise":
            record["swing_ff"] = 2.0
    measurement["tally"] = {"decks": 1, "largest_raw_bytes": 1000}
    measurement["models"] = "/somewhere/sky130_subset.lib.spice"
    return measurement


def proof_of(measurement):
    caps = {pin: {"capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
            for pin in ("A", "TE_B", "Z")}
    errors = kitproof.kit_errors(measurement, caps, 1e-12)
    return dict(kitproof.verdicts(errors, 10.0), errors=errors)


def kit_rows(cell, signed):
    """Kit errors given by hand against a kit value of 3 fF."""
    return [{"cell": cell, "pin": pin, "edge": edge, "ours_ff": 3.0 * (1 + error), "kit_ff": 3.0, "error": error}
            for (pin, edge), error in signed.items()]


# clkinv_8's median absolute error is 3% and it is written; ebufn_4's is 20% and it is left out
KIT_ERRORS = (kit_rows(CLKINV, {("A", "rise"): 0.02, ("A", "fall"): -0.04})
              + kit_rows(EBUFN, {("A", "rise"): -0.20, ("A", "fall"): -0.30, ("TE_B", "rise"): 0.10,
                                 ("TE_B", "fall"): -0.10, ("Z", "rise"): 0.40, ("Z", "fall"): 0.20}))


def skipped(cell):
    return {"cell": cell, "column": "extracted", "proved": False, "cases": [], "tally": {},
            "left_out_by": {"check": "kit median of pin capacitance", "median_pct": 20.0, "limit_pct": 10}}


def gated_case(edge, role, driver, ceq_ff=None, wire_ff=0.0, reason=""):
    case = {"pin": "A", "edge": edge, "role": role, "driver": driver, "wire_ff": wire_ff,
            "status": "failed" if reason else "proved", "reason": reason, "edge_ns": 0.1502, "delay_ps": 131.434,
            "slope_ps_per_ff": None if reason else 3.757, "ceq_ff": ceq_ff, "confirm": None}
    if not reason:
        case["confirm"] = {"real_delay_ps": 131.434, "lumped_delay_ps": 131.4342, "off_ps": 0.0002,
                           "limit_ps": 0.0403, "real_edge_ns": 0.1502}
    return case


# against written values of 2.15 fF rise and 1.65 fF fall
MEETS = gated_case("rise", "weak", "inv_2", ceq_ff=2.10, wire_ff=1.081)
MISSES = gated_case("rise", "strong", "inv_8", ceq_ff=2.40, wire_ff=77.501)
FAILED = gated_case("fall", "weak", "inv_1", wire_ff=8.795,
                    reason="the real pin's edge is 152.000 ps, not within 1% of 150 ps")
FALL_STRONG = gated_case("fall", "strong", "inv_4", ceq_ff=1.58, wire_ff=109.704)
TALLY = {"driver choice": {"decks": 2, "ngspice_runs": 2, "ngspice_cpu_s": 14.5}, "largest_raw_bytes": 654948,
         "bracket 0": {"decks": 4, "ngspice_runs": 4, "ngspice_cpu_s": 20.2, "decks_without_cpu": 1},
         "rerun_longer": 1, "seconds": 62.1}


def measured(results, measurements):
    cells = {measurement["cell"] for measurement in measurements}
    return [result for result in results if result["cell"] in cells]


def gated(measurements, cases=(MEETS, MISSES, FAILED, FALL_STRONG)):
    results = [{"cell": CLKINV, "column": "extracted", "proved": True, "cases": [dict(case) for case in cases],
                "tally": TALLY}, skipped(EBUFN)]
    return directproof.proof(measured(results, measurements), measurements, "extracted")


def fixed_case(edge, driver, ceq_ff=None, edge_ns=0.15, reason=""):
    case = gated_case(edge, "fixed", driver, ceq_ff, reason=reason)
    case["edge_ns"] = edge_ns
    return case


def reference(measurements):
    """The curve of A is 2.0 fF plus the slew in ns rising and 0.5 fF less falling, over 0.01 to
    1.5 ns; the written range is 2.01 to 3.5 fF rising and 1.51 to 3.0 fF falling."""
    cases = [fixed_case("rise", "inv_1", 2.00, edge_ns=0.04),
             fixed_case("rise", "inv_4", 2.10, edge_ns=0.008),
             fixed_case("fall", "inv_1", 1.50, edge_ns=0.15),
             fixed_case("fall", "inv_4", reason="the widest bracket's delays span 0.900 ps, under 1 ps")]
    results = [{"cell": CLKINV, "column": "extracted", "proved": True, "cases": cases, "tally": {}}, skipped(EBUFN)]
    return directproof.proof(measured(results, measurements), measurements, "extracted", reference=True)


@pytest.fixture(scope="module")
def inputs():
    """Measurements, kit proof, gated proof and reference data of clkinv_8 and ebufn_4 in one column."""
    measurements = [inverter(), buffer_with_notes()]
    proof = dict(kitproof.verdicts(KIT_ERRORS, 10.0), errors=KIT_ERRORS, column="extracted")
    return measurements, {"extracted": proof}, {"extracted": gated(measurements)}, {"extracted": reference(measurements)}


@pytest.fixture(scope="module")
def text(inputs):
    measurements, proofs, direct, fixed = inputs
    return report.render(measurements, proofs, None, direct, fixed)


def row_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def section(text, heading):
    start = text.index(heading)
    end = text.find("\n## ", start + len(heading))
    return text[start:] if end < 0 else text[start:end]


def buffer_alone(measurement):
    return {"extracted": gated([measurement])}, {"extracted": reference([measurement])}


# measurement sections

def test_report_lists_left_out_states_runs_with_a_tail_and_pins_without_a_held_value():
    measurement = buffer_with_notes()
    text = report.render([measurement], {"extracted": proof_of(measurement)}, None, *buffer_alone(measurement))
    assert "| ebufn_4 | Z | rise | A=0 TE_B=0 | Z is driven (TE_B is false) |" in text
    assert "| ebufn_4 | extracted | Z | rise | none | 0.15 | 4.150 | 5.000 | 3.55e-08 A |" in text
    assert "| ebufn_4 | extracted | Z | rise | none | 4.150 | " in text and "| none | none |" in text
    # the Miller fault pin is chosen among pins that have a held value
    fault_row = row_of(text, "| extracted | ebufn_4")
    assert " Z " not in fault_row.split("|")[2]
    assert "| cell not proved |" in fault_row


def test_report_takes_the_histogram_section_and_refuses_an_empty_one():
    measurement = buffer_with_notes()
    runs = buffer_alone(measurement)
    heading = ["## Kit error by pin class", "", "| counts |"]
    text = report.render([measurement], {"extracted": proof_of(measurement)}, heading, *runs)
    assert "## Kit error by pin class\n\n| counts |" in text
    assert text.index("## Kit error by pin class") < text.index("## Direct-run proof at the written slew")
    assert text.index("## Kit error by pin class") < text.index("## Written values and range over slew")
    for broken in ([], ["| counts |"]):
        with pytest.raises(ValueError, match="histogram section"):
            report.render([measurement], {"extracted": proof_of(measurement)}, broken, *runs)


# kit comparison

def test_signed_medians_by_hand(text):
    # rise over all cells: +2, -20, +10, +40 gives (2 + 10) / 2; fall: -4, -30, -10, +20 gives (-10 - 4) / 2
    assert "| extracted | +6.0% | -7.0% | +2.0% | -4.0% |" in section(text, "## Kit comparison")
    assert "negative median means our values lie under the kit's" in text


def test_signed_medians_with_no_cell_written():
    measurement = buffer_with_notes()
    text = report.render([measurement], {"extracted": proof_of(measurement)}, None, *buffer_alone(measurement))
    # A, TE_B and Z against 3 fF: 2.15, 3.15 and 4.15 fF rising, 0.5 fF less falling
    assert "| extracted | +5.0% | -11.7% | none written | none written |" in text


# direct-run proof

def test_case_rows_that_meet_miss_and_are_not_proved(text):
    part = section(text, "## Direct-run proof at the written slew")
    assert ("| clkinv_8 | extracted | A | rise | inv_2 (weak) | 1.081 | 150.2 | 131.43 | 3.757 | 2.100 | 2.150 | "
            "+0.050 fF (+2.38%) | 0.105 | +0.0002 against 0.0403 | meets |") in part
    assert ("| clkinv_8 | extracted | A | rise | inv_8 (strong) | 77.501 | 150.2 | 131.43 | 3.757 | 2.400 | 2.150 | "
            "-0.250 fF (-10.42%) | 0.120 | +0.0002 against 0.0403 | misses |") in part
    assert ("| clkinv_8 | extracted | A | fall | inv_1 (weak) | 8.795 | 150.2 | 131.43 | none | none | 1.650 | none | "
            "none | none | not proved: the real pin's edge is 152.000 ps, not within 1% of 150 ps |") in part


def test_unproved_cell_has_one_row_with_its_kit_median(text):
    part = section(text, "## Direct-run proof at the written slew")
    rows = [line for line in part.splitlines() if line.startswith("| ebufn_4 | extracted |")]
    assert rows[0] == ("| ebufn_4 | extracted | | | | | | | | | | | | | not proved: left out by its kit median of "
                       "pin capacitance (20.0% against 10%) |")
    assert rows[0].count("|") == 16


def test_summary_by_role_and_cells(text):
    part = section(text, "## Direct-run proof at the written slew")
    # a case that was not proved is the worst of all
    assert "| extracted | weak | 2 | 1 | clkinv_8 A fall inv_1, not proved | 1.081 to 1.081 |" in part
    assert "| extracted | strong | 2 | 1 | clkinv_8 A rise inv_8, -0.250 fF (-10.42%) | 77.501 to 109.704 |" in part
    # decks and CPU from the tally's phases alone: 2 + 4 and 14.5 + 20.2
    assert "| extracted | 0 | 1 | 1 | 6 | 34.7 (1 without a record) |" in part
    assert "| clkinv_8 | extracted | 4 | 2 | left out | written (3.0%) | 6 | 34.7 (1 without a record) |" in part
    assert "| ebufn_4 | extracted | 0 | none run | not proved | left out (20.0%) | 0 | 0.0 |" in part


def test_cell_that_meets_every_case_is_written(inputs):
    measurements, proofs, _, fixed = inputs
    cases = [MEETS, gated_case("rise", "strong", "inv_8", ceq_ff=2.12, wire_ff=77.501),
             gated_case("fall", "weak", "inv_1", ceq_ff=1.63, wire_ff=8.795), FALL_STRONG]
    text = report.render(measurements, proofs, None, {"extracted": gated(measurements, cases)}, fixed)
    assert "| clkinv_8 | extracted | 4 | 0 | written | written (3.0%) | 6 | 34.7 (1 without a record) |" in text
    assert "| extracted | 1 | 0 | 1 | 6 | 34.7 (1 without a record) |" in text


# fixed drivers

def test_fixed_rows_by_hand(text):
    part = section(text, "## Fixed drivers (reference data, not gated)")
    # 0.04 ns lies on the grid, where the curve is 2.04 fF
    assert ("| clkinv_8 | extracted | A | rise | inv_1 | 40.0 | 2.000 | +7.50% | 2.040 (+2.00%) | +0.50% | "
            "+75.00% |") in part
    assert ("| clkinv_8 | extracted | A | rise | inv_4 | 8.0 | 2.100 | +2.38% | off the grid | -4.29% | "
            "+66.67% |") in part
    assert ("| clkinv_8 | extracted | A | fall | inv_4 | 150.0 | not proved: the widest bracket's delays span "
            "0.900 ps, under 1 ps | | | | |") in part
    assert "OpenSTA loads a net with the range's larger bound in max analysis" in part


def test_fixed_summary_gives_the_worst_of_each_error(text):
    part = section(text, "## Fixed drivers (reference data, not gated)")
    assert ("| extracted | inv_1 | 2 | 0 | +10.00% (clkinv_8 A fall) | +10.00% (clkinv_8 A fall) | "
            "+0.67% (clkinv_8 A fall) | +100.00% (clkinv_8 A fall) |") in part
    # the only curve of inv_4 is off the grid, and its fall was not proved
    assert ("| extracted | inv_4 | 2 | 1 | +2.38% (clkinv_8 A rise) | none | -4.29% (clkinv_8 A rise) | "
            "+66.67% (clkinv_8 A rise) |") in part



# side states against the written range

def ranged(values, low=2.0, high=3.0):
    """One pin A whose written state's range over slew is low to high on both edges, and one rising arc
    for each value, each in its own side state B=0, B=1 and so on."""
    return {"pins": {"A": {edge: {"range_ff": [low, high]} for edge in ("rise", "fall")}},
            "arcs": [{"pin": "A", "edge": "rise", "state": {"B": number}, "free_ff": value}
                     for number, value in enumerate(values)]}


def test_side_states_just_past_each_bound_by_hand():
    # 2.0 and 3.0 lie on the bounds; 1.999 and 3.001 lie just past them
    summaries = {(CLKINV, "extracted"): ranged([2.0, 1.999, 1.6, 3.0, 3.001, 3.6, 2.5])}
    count, under, over = report.outside_range(summaries, "extracted")
    assert count == 7
    assert [entry["value_ff"] for entry in under] == [1.6, 1.999]
    assert [entry["value_ff"] for entry in over] == [3.6, 3.001]
    # the bound's error against the pin's value: (2.0 - 1.6) / 1.6 and (3.0 - 3.6) / 3.6
    assert under[0]["error_pct"] == pytest.approx(25.0)
    assert over[0]["error_pct"] == pytest.approx(-100 / 6)
    assert under[0]["state"] == {"B": 2} and under[0]["bound_ff"] == 2.0
    assert report.range_lines(["extracted"], summaries) == [
        "Extracted column, 7 arcs and side states at 0.15 ns: 2 under the lower bound, the furthest being clkinv_8 "
        "A rise with B=2, 1.600 fF against 2.000 fF (the bound's error +25.0%); 2 over the upper bound, the "
        "furthest being clkinv_8 A rise with B=5, 3.600 fF against 3.000 fF (the bound's error -16.7%)."]


@pytest.mark.parametrize("values", [[1.5, 1.9], [1.9, 1.5]])
def test_furthest_under_the_bound_in_either_order(values):
    count, under, _ = report.outside_range({(CLKINV, "extracted"): ranged(values)}, "extracted")
    assert count == 2 and under[0]["value_ff"] == 1.5


@pytest.mark.parametrize("far", [CLKINV, EBUFN])
def test_furthest_over_several_cells_in_either_order(far):
    near = EBUFN if far == CLKINV else CLKINV
    summaries = {(far, "extracted"): ranged([4.0]), (near, "extracted"): ranged([3.5]),
                 (far, "plain"): ranged([9.0])}
    count, under, over = report.outside_range(summaries, "extracted")
    assert count == 2 and not under
    assert [entry["cell"] for entry in over] == [far, near]


def test_equal_errors_keep_the_order_of_cells():
    summaries = {(EBUFN, "extracted"): ranged([1.6]), (CLKINV, "extracted"): ranged([1.6])}
    _, under, _ = report.outside_range(summaries, "extracted")
    assert [entry["cell"] for entry in under] == [CLKINV, EBUFN]


def test_side_states_within_the_range_say_none(text):
    part = section(text, "## Fixed drivers (reference data, not gated)")
    assert ("Extracted column, 8 arcs and side states at 0.15 ns: none under the lower bound; none over the upper "
            "bound.") in part
    assert "in the written side state the two bound columns" in part


def test_arc_of_a_pin_without_a_range_fails():
    summary = ranged([1.6])
    summary["arcs"][0]["pin"] = "B"
    with pytest.raises(KeyError):
        report.outside_range({(CLKINV, "extracted"): summary}, "extracted")
    summary = ranged([1.6])
    del summary["pins"]["A"]["rise"]["range_ff"]
    with pytest.raises(KeyError):
        report.outside_range({(CLKINV, "extracted"): summary}, "extracted")


# planted faults

def test_held_value_against_ceq_by_hand(text):
    row = row_of(text, "| extracted | clkinv_8 A rise, 33.3% |")
    # held 1.95 fF: against 2.10 fF it is -0.150 fF (-7.14%), against 2.40 fF -0.450 fF (-18.75%)
    assert ("| inv_2 (weak) -0.150 fF (-7.14%) against 0.105 fF; inv_8 (strong) -0.450 fF (-18.75%) against "
            "0.120 fF |") in row
    assert "| 9.3% (2.150 free, 1.950 held) |" in row


# refused inputs

def test_file_of_the_wrong_kind_fails(inputs):
    measurements, proofs, direct, fixed = inputs
    with pytest.raises(ValueError, match="given as a gated direct-run proof of extracted is fixed-driver"):
        report.render(measurements, proofs, None, fixed, fixed)
    with pytest.raises(ValueError, match="given as fixed-driver reference data of extracted is a gated"):
        report.render(measurements, proofs, None, direct, direct)
    with pytest.raises(ValueError, match="is neither kind"):
        report.render(measurements, proofs, None, proofs, fixed)


def test_missing_column_fails(inputs):
    measurements, proofs, direct, fixed = inputs
    with pytest.raises(ValueError, match=r"direct-run proof of columns \[\] for measurements of \['extracted'\]"):
        report.render(measurements, proofs, None, {}, fixed)
    with pytest.raises(ValueError, match=r"reference data of columns \['extracted', 'plain'\]"):
        report.render(measurements, proofs, None, direct, dict(fixed, plain=fixed["extracted"]))


def test_run_file_of_other_cells_fails(inputs):
    measurements, proofs, direct, fixed = inputs
    with pytest.raises(ValueError, match="holds cells"):
        report.render(measurements[:1], proofs, None, direct, fixed)


# command line

@pytest.fixture
def files(tmp_path, inputs):
    measurements, proofs, direct, fixed = inputs
    paths = {}
    for name, data in (("clkinv_8", measurements[0]), ("ebufn_4", measurements[1]), ("kit", proofs["extracted"]),
                       ("direct", direct["extracted"]), ("fixed", fixed["extracted"])):
        paths[name] = tmp_path / f"{name}.json"
        paths[name].write_text(json.dumps(data))
    paths["histograms"] = tmp_path / "histograms.md"
    paths["histograms"].write_text("## Kit error by pin class\n\n| counts |\n")
    return paths


def arguments(files, direct, fixed, out):
    return [str(files["clkinv_8"]), str(files["ebufn_4"]), "--proof", str(files["kit"]), "--direct", str(direct),
            "--fixed", str(fixed), "--histograms", str(files["histograms"]), "--out", str(out)]


def test_main_writes_the_report(files, tmp_path):
    out = tmp_path / "pincap_tt.md"
    assert report.main(arguments(files, files["direct"], files["fixed"], out)) == 0
    assert "## Fixed drivers (reference data, not gated)" in out.read_text()


def test_main_refuses_swapped_files(files, tmp_path, capsys):
    out = tmp_path / "pincap_tt.md"
    assert report.main(arguments(files, files["fixed"], files["direct"], out)) == 1
    assert "is fixed-driver reference data" in capsys.readouterr().err
    assert not out.exists()


def test_main_refuses_two_files_of_one_column(files, tmp_path, capsys):
    out = tmp_path / "pincap_tt.md"
    assert report.main(arguments(files, files["direct"], files["fixed"], out) + ["--direct", str(files["direct"])]) == 1
    assert "two direct-run proof files of column extracted" in capsys.readouterr().err
