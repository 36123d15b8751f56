import json
import re
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.pincap import candidates
from pincouple.pincap.candidates import Candidate, CandidateError, choose

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "candidates_tt.md"


def entry(cell, median, price, kind="buffer", column="extracted", limit=10.0):
    return Candidate(kit.full_name(cell), kind, column, median, limit, price)


# choice

def test_the_cheapest_passing_candidate_is_chosen_in_both_orders():
    cheap, dear = entry("buf_2", 9.0, 25.0), entry("clkbuf_8", 8.0, 102.0)
    assert choose([cheap, dear], "buffer", "extracted") == cheap
    assert choose([dear, cheap], "buffer", "extracted") == cheap


def test_a_cheaper_candidate_that_misses_is_passed_over():
    missing, passing = entry("buf_1", 13.6, 16.0), entry("buf_2", 9.1, 25.0)
    assert choose([missing, passing], "buffer", "extracted") == passing
    assert choose([passing, missing], "buffer", "extracted") == passing


def test_the_limit_itself_passes_and_just_past_it_misses():
    assert choose([entry("buf_2", 10.0, 25.0)], "buffer", "extracted").cell.endswith("buf_2")
    assert choose([entry("buf_2", 10.000001, 25.0)], "buffer", "extracted") is None
    assert choose([entry("buf_8", 25.000001, 147.0, column="plain", limit=25.0)], "buffer", "plain") is None


def test_equal_prices_go_to_the_lower_median_in_both_orders():
    lower, higher = entry("buf_4", 8.0, 50.0), entry("clkbuf_4", 9.0, 50.0)
    assert choose([lower, higher], "buffer", "extracted") == lower
    assert choose([higher, lower], "buffer", "extracted") == lower


def test_kind_and_column_are_kept_apart():
    gate = entry("nand2_1", 7.9, 1.0, kind="two-input gate")
    plain = entry("clkbuf_8", 24.0, 44.0, column="plain", limit=25.0)
    buffer = entry("buf_2", 9.1, 25.0)
    assert choose([gate, plain, buffer], "buffer", "extracted") == buffer
    assert choose([gate, plain, buffer], "two-input gate", "plain") is None


# reading a candidates' kit proof

def write_proof(tmp_path, medians, column="extracted", limit=10):
    path = tmp_path / f"{column}.json"
    path.write_text(json.dumps({"column": column, "limit_pct": limit, "cell_median_pct": medians}))
    return path


def test_a_proof_is_read_with_every_candidate(tmp_path):
    path = write_proof(tmp_path, {"sky130_fd_sc_hd__buf_2": 9.1, "sky130_fd_sc_hd__nand2_1": 7.9})
    proof = candidates.read_proof(path, ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1"])
    assert proof == {"column": "extracted", "limit_pct": 10.0,
                     "medians": {"sky130_fd_sc_hd__buf_2": 9.1, "sky130_fd_sc_hd__nand2_1": 7.9}}


@pytest.mark.parametrize("medians, message", [
    ({"sky130_fd_sc_hd__buf_2": 9.1}, "no median for sky130_fd_sc_hd__nand2_1"),
    ({"sky130_fd_sc_hd__buf_2": 9.1, "sky130_fd_sc_hd__nand2_1": 7.9, "sky130_fd_sc_hd__inv_1": 9.4},
     "inv_1 is not a listed candidate"),
    ({"sky130_fd_sc_hd__buf_2": 9.1, "sky130_fd_sc_hd__nand2_1": "7.9"}, "nand2_1 has median '7.9'"),
    ({"sky130_fd_sc_hd__buf_2": -1, "sky130_fd_sc_hd__nand2_1": 7.9}, "buf_2 has median -1"),
])
def test_a_proof_that_does_not_fit_the_candidates_fails(tmp_path, medians, message):
    path = write_proof(tmp_path, medians)
    with pytest.raises(CandidateError, match=re.escape(message)):
        candidates.read_proof(path, ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1"])


def test_a_missing_or_garbled_proof_fails(tmp_path):
    with pytest.raises(CandidateError):
        candidates.read_proof(tmp_path / "absent.json", ["sky130_fd_sc_hd__buf_2"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"column": "extracted", "limit_pct": ')
    with pytest.raises(CandidateError):
        candidates.read_proof(garbled, ["sky130_fd_sc_hd__buf_2"])
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"column": "extracted"}))
    with pytest.raises(CandidateError, match="not a kit proof"):
        candidates.read_proof(other, ["sky130_fd_sc_hd__buf_2"])


# report

def test_the_report_gives_back_its_choices():
    rows = [entry("buf_1", 13.6, 16.0), entry("buf_2", 9.1, 25.0), entry("nand2_1", 7.9, 27.0, kind="two-input gate"),
            entry("buf_1", 32.0, 8.0, column="plain", limit=25.0), entry("buf_2", 33.3, 14.0, column="plain", limit=25.0),
            entry("nand2_1", 22.5, 13.0, kind="two-input gate", column="plain", limit=25.0)]
    text = candidates.render(rows, ["extracted", "plain"], "tt")
    assert "| buf_1 | buffer | 13.6% | misses 10% | 16 | 32.0% | misses 25% | 8 |" in text
    assert candidates.chosen_cells(text) == {
        ("extracted", "buffer"): "buf_2", ("extracted", "two-input gate"): "nand2_1",
        ("plain", "buffer"): None, ("plain", "two-input gate"): "nand2_1"}


def test_a_report_without_choices_fails():
    with pytest.raises(CandidateError, match="names no chosen cell"):
        candidates.chosen_cells("# Mapping candidates at tt\n\nnothing here\n")


# the committed report against the build

def makefile_list(name):
    match = re.search(rf"^{name} := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, f"the Makefile has no {name}"
    return match.group(1).split()


def test_the_chosen_cells_are_those_the_makefile_builds():
    choices = candidates.chosen_cells(REPORT.read_text())
    chosen = {cell for cell in choices.values() if cell}
    assert chosen == set(makefile_list("MAPPING_CELLS"))
    sample = {line.split()[1] for line in (ROOT / ".ci" / "sample").read_text().splitlines()
              if line.startswith("cell ")}
    assert chosen <= sample


@pytest.mark.parametrize("column", ["extracted", "plain"])
def test_the_report_medians_of_the_built_cells_are_the_build_s(column):
    proof_path = ROOT / "build" / "proof" / column / "tt" / "kit.json"
    assert proof_path.is_file(), f"{proof_path} is missing; make lib builds it"
    built = json.loads(proof_path.read_text())["cell_median_pct"]
    rows = {line.split("|")[1].strip(): line for line in REPORT.read_text().splitlines() if line.startswith("| ")}
    columns = [field.strip() for field in REPORT.read_text().split("| Cell | Kind |")[1].splitlines()[0].split("|")]
    position = 3 + columns.index(f"{column} median")
    compared = 0
    for cell in makefile_list("MAPPING_CELLS"):
        if kit.full_name(cell) in built:
            written = rows[cell].split("|")[position].strip()
            assert written == f"{built[kit.full_name(cell)]:.1f}%", (cell, column)
            compared += 1
    assert compared == len(makefile_list("MAPPING_CELLS"))
