import json
from pathlib import Path

import pytest

from pincouple import pending
from pincouple.pincap import directproof
from pincouple.pincap.direct import ProofError

CASES = Path(__file__).parent / "cases" / "direct"

INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
WRITTEN = {"A": {"rise": {"value_ff": 2.0, "range_ff": [1.6, 2.5]},
                 "fall": {"value_ff": 1.8, "range_ff": [1.5, 2.2]}}}
GRID = {0.05: 1.8, 0.15: 2.1, 0.5: 2.6}


def proved(edge="rise", role="weak", ceq_ff=2.0, driver="inv_1", edge_ns=0.15, pin="A"):
    return {"pin": pin, "edge": edge, "role": role, "driver": driver, "status": "proved",
            "ceq_ff": ceq_ff, "edge_ns": edge_ns}


def failed(edge="rise", role="weak", driver="inv_1"):
    return {"pin": "A", "edge": edge, "role": role, "driver": driver, "status": "failed",
            "ceq_ff": None, "edge_ns": None}


def written_at(value_ff, range_ff=(1.6, 2.5)):
    return {"A": {"rise": {"value_ff": value_ff, "range_ff": list(range_ff)}}}


# judging one case

def test_judged_case_by_hand():
    row = directproof.judged_case(proved(ceq_ff=2.0), written_at(2.06), None)
    assert row["written_ff"] == 2.06
    assert row["error_ff"] == pytest.approx(0.06)
    assert row["error_pct"] == pytest.approx(3.0)
    assert row["limit_ff"] == pytest.approx(0.1)
    assert row["passes"] is True
    assert "curve_ff" not in row


@pytest.mark.parametrize("value_ff, passes", [(2.099, True), (1.901, True), (2.101, False), (1.899, False)])
def test_judged_case_at_the_limit(value_ff, passes):
    assert directproof.judged_case(proved(ceq_ff=2.0), written_at(value_ff), None)["passes"] is passes


def test_failed_case_has_no_error():
    row = directproof.judged_case(failed(), written_at(2.06), GRID)
    assert row["written_ff"] == 2.06
    assert (row["error_ff"], row["error_pct"], row["limit_ff"], row["passes"]) == (None, None, None, False)


def test_pin_missing_from_the_written_cell_fails():
    with pytest.raises(ProofError, match="no pin B"):
        directproof.judged_case(proved(pin="B"), written_at(2.0), None)


@pytest.mark.parametrize("ceq_ff", [0.0, -0.5])
def test_ceq_of_zero_or_less_fails(ceq_ff):
    with pytest.raises(ProofError, match="C_eq is"):
        directproof.judged_case(proved(ceq_ff=ceq_ff), written_at(2.0), None)


def test_reference_case_reads_the_curve_and_range():
    # 0.1 ns is halfway from 1.8 fF at 0.05 ns to 2.1 fF at 0.15 ns
    row = directproof.judged_case(proved(ceq_ff=2.0, edge_ns=0.1), written_at(2.06, (1.6, 2.5)), GRID)
    assert row["curve_ff"] == pytest.approx(1.95)
    assert row["curve_error_pct"] == pytest.approx(-2.5)
    assert row["low_error_pct"] == pytest.approx(-20.0)
    assert row["high_error_pct"] == pytest.approx(25.0)


def test_reference_edge_off_the_grid_has_no_curve():
    row = directproof.judged_case(proved(ceq_ff=2.0, edge_ns=0.6), written_at(2.06), GRID)
    assert row["curve_ff"] is None and row["curve_error_pct"] is None
    assert row["low_error_pct"] == pytest.approx(-20.0)


# pending phrase

def test_phrase_of_a_proved_case():
    assert directproof.phrase(dict(proved(), error_pct=3.04)) == "A rise with inv_1 (weak) +3.0%"
    assert directproof.phrase(dict(proved(), error_pct=-12.34)) == "A rise with inv_1 (weak) -12.3%"


def test_phrase_of_a_failed_case():
    assert directproof.phrase(failed("fall", "strong", "inv_4")) == "A fall with inv_4 (strong) not proved"


# proof of a column

def measurement(cell, column="extracted"):
    return {"cell": cell, "column": column, "corner": "tt"}


def result(cell, ceqs, column="extracted"):
    """ceqs holds C_eq by edge and role, weak rise first; the written values are 2.0 fF rise and 1.8 fF fall."""
    keys = [("rise", "weak"), ("fall", "weak"), ("rise", "strong"), ("fall", "strong")]
    cases = [proved(edge, role, ceq, "inv_1" if role == "weak" else "inv_4") for (edge, role), ceq in zip(keys, ceqs)]
    return {"cell": cell, "column": column, "proved": True, "cases": cases, "tally": {}}


def skipped(cell, column="extracted"):
    return {"cell": cell, "column": column, "proved": False, "cases": [], "tally": {},
            "left_out_by": {"check": "kit median of pin capacitance", "median_pct": 12.0, "limit_pct": 10}}


@pytest.fixture
def written(monkeypatch):
    monkeypatch.setattr(directproof, "written_values", lambda found: WRITTEN)


# inv_1 meets every limit, buf_1 misses on its strong A fall (+9.1%), clkinv_8 was skipped
INV_RESULT = result(INV, [1.98, 1.79, 1.95, 1.77])
BUF_RESULT = result(BUF, [2.04, 1.75, 1.99, 1.65])
COLUMN = [INV_RESULT, BUF_RESULT, skipped(CLKINV)]
MEASURED = [measurement(INV), measurement(BUF), measurement(CLKINV)]


def test_proof_sorts_the_cells(written):
    found = directproof.proof(COLUMN, MEASURED, "extracted")
    assert found["written"] == [INV]
    assert found["left_out"] == [BUF]
    assert found["not_proved"] == [CLKINV]
    assert found["cells"][BUF]["misses"] == 1
    assert found["generator"] == "python -m pincouple directproof" and found["reference"] is False


def test_proof_counts_by_role(written):
    roles = directproof.proof(COLUMN, MEASURED, "extracted")["by_role"]
    assert sorted(roles) == ["strong", "weak"]
    assert (roles["weak"]["cases"], roles["weak"]["misses"]) == (4, 0)
    assert (roles["strong"]["cases"], roles["strong"]["misses"]) == (4, 1)

    # worst weak: buf_1 A fall, 0.05 fF against 0.0875 fF
    assert (roles["weak"]["worst"]["edge"], roles["weak"]["worst"]["ceq_ff"]) == ("fall", 1.75)
    assert (roles["strong"]["worst"]["edge"], roles["strong"]["worst"]["ceq_ff"]) == ("fall", 1.65)
    assert directproof.phrase(roles["strong"]["worst"]) == "A fall with inv_4 (strong) +9.1%"


def test_reference_proof_reads_the_slew_grid(monkeypatch, written):
    grid = {slew: {"free_ff": value} for slew, value in GRID.items()}
    monkeypatch.setattr(directproof, "summarize", lambda found: {"pins": {"A": {"rise": {"grid": grid},
                                                                                "fall": {"grid": grid}}}})
    fixed = result(INV, [1.98, 1.79, 1.95, 1.77])
    for case, driver in zip(fixed["cases"], ["inv_1", "inv_1", "inv_4", "inv_4"]):
        case.update(role="fixed", driver=driver, edge_ns=0.1)
    found = directproof.proof([fixed], [measurement(INV)], "extracted", reference=True)
    assert found["generator"].endswith("--reference") and found["reference"] is True
    assert list(found["by_role"]) == ["fixed"]
    assert [case["curve_ff"] for case in found["cells"][INV]["cases"]] == pytest.approx([1.95] * 4)


@pytest.mark.parametrize("results, measured, message", [
    ([result(INV, [2.0] * 4, column="plain")], [measurement(INV)], "of column plain, not extracted"),
    ([INV_RESULT, INV_RESULT], [measurement(INV)], "two proofs of"),
    ([INV_RESULT, BUF_RESULT], [measurement(INV)], "no measurement of sky130_fd_sc_hd__buf_1"),
    ([INV_RESULT], [measurement(INV), measurement(BUF)], "measured cells"),
    ([INV_RESULT], [measurement(INV, column="plain")], "was given with the measurement"),
    ([INV_RESULT], [measurement(INV), measurement(INV)], "two measurements"),
])
def test_proof_refuses_a_mismatched_set(written, results, measured, message):
    with pytest.raises(ProofError, match=message):
        directproof.proof(results, measured, "extracted")


def test_proved_cell_with_no_case_fails(written):
    empty = dict(INV_RESULT, cases=[])
    with pytest.raises(ProofError, match="proved with no case"):
        directproof.proof([empty], [measurement(INV)], "extracted")


def test_proof_missing_an_edge_fails(written):
    rises = dict(INV_RESULT, cases=[case for case in INV_RESULT["cases"] if case["edge"] == "rise"])
    with pytest.raises(ProofError, match="differ from the written pins"):
        directproof.proof([rises], [measurement(INV)], "extracted")


def test_proof_missing_a_driver_fails(written):
    weak_only = dict(INV_RESULT, cases=[case for case in INV_RESULT["cases"] if case["role"] == "weak"])
    with pytest.raises(ProofError, match="differ from the written pins"):
        directproof.proof([weak_only], [measurement(INV)], "extracted")


# pending gate

KEY = f"pincouple-extracted:liberty:{BUF}/tt/present"
WORST = dict(proved("fall", "strong", 1.65, "inv_4"), error_pct=9.09)
NAMED = "A fall with inv_4 (strong) +9.1%"


def gated(left_out=True):
    cell = {"proved": True, "passes": not left_out, "worst": WORST}
    return {"column": "extracted", "reference": False, "cells": {BUF: cell},
            "written": [] if left_out else [BUF], "left_out": [BUF] if left_out else [], "not_proved": []}


def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("# Unmet figures of the specification, one row each.\n\n"
                    + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


def test_left_out_cell_needs_a_row(tmp_path):
    rows = pending.read_pending(pending_file(tmp_path, []))
    problems = directproof.gate_problems(gated(), rows)
    assert len(problems) == 1 and f"has no row {KEY}" in problems[0]


def test_row_of_another_column_does_not_count(tmp_path):
    other = KEY.replace("pincouple-extracted", "pincouple-plain")
    rows = pending.read_pending(pending_file(tmp_path, [(other, f"plain buf_1 misses, {NAMED}")]))
    assert len(directproof.gate_problems(gated(), rows)) == 1


def test_row_must_name_the_worst_case(tmp_path):
    rows = pending.read_pending(pending_file(tmp_path, [(KEY, "buf_1 misses the direct-run proof, A fall +9.1%")]))
    problems = directproof.gate_problems(gated(), rows)
    assert len(problems) == 1 and f"'{NAMED}'" in problems[0]


def test_row_naming_a_longer_pin_does_not_count(tmp_path):
    rows = pending.read_pending(pending_file(tmp_path, [(KEY, f"buf_1 misses the direct-run proof, X{NAMED}")]))
    assert len(directproof.gate_problems(gated(), rows)) == 1
    rows = pending.read_pending(pending_file(tmp_path, [(KEY, f"buf_1 misses the direct-run proof, {NAMED}5")]))
    assert len(directproof.gate_problems(gated(), rows)) == 1


def test_row_that_names_the_worst_case_passes(tmp_path):
    rows = pending.read_pending(pending_file(tmp_path, [(KEY, f"extracted buf_1 misses the direct-run proof, {NAMED}")]))
    assert directproof.gate_problems(gated(), rows) == []


def test_written_cell_needs_no_row(tmp_path):
    assert directproof.gate_problems(gated(left_out=False), pending.read_pending(pending_file(tmp_path, []))) == []


def proof_file(folder, found):
    path = folder / "direct.json"
    path.write_text(json.dumps(found))
    return path


def test_gate_passes_with_the_row(tmp_path, capsys):
    rows = [(KEY, f"extracted buf_1 misses the direct-run proof, {NAMED}")]
    code = directproof.main_gate([str(proof_file(tmp_path, gated())), "--pending", str(pending_file(tmp_path, rows))])
    assert code == 0
    assert "stands on pending" in capsys.readouterr().out


def test_gate_fails_without_the_row(tmp_path, capsys):
    code = directproof.main_gate([str(proof_file(tmp_path, gated())), "--pending", str(pending_file(tmp_path, []))])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("direct: FAIL, 1 cells miss")


@pytest.mark.parametrize("name", ["missing", "garbled", "reference"])
def test_gate_refuses_a_bad_proof(tmp_path, capsys, name):
    proofs = {"missing": tmp_path / "absent.json", "garbled": CASES / "garbled.json",
              "reference": proof_file(tmp_path, dict(gated(), reference=True))}
    code = directproof.main_gate([str(proofs[name]), "--pending", str(pending_file(tmp_path, []))])
    assert code == 1
    out = capsys.readouterr().out
    assert out.startswith("direct: FAIL") and len(out.splitlines()) == 1


def test_gate_refuses_a_missing_pending_list(tmp_path, capsys):
    code = directproof.main_gate([str(proof_file(tmp_path, gated())), "--pending", str(tmp_path / "absent")])
    assert code == 1
    assert capsys.readouterr().out.startswith("direct: FAIL")
