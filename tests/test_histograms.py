import json
from pathlib import Path

import pytest

from pincouple.pincap.histograms import BIN_COUNT, bin_index, bin_label, draw, group, main, section_lines

PROOFS = Path(__file__).resolve().parents[1] / "build" / "proof"


def record(cell, pin, edge, error):
    return {"cell": cell, "pin": pin, "edge": edge, "ours_ff": 1.0 + error, "kit_ff": 1.0, "error": error}


def proof(errors, column="extracted", corner="tt", limit=10.0):
    return {"column": column, "corner": corner, "limit_pct": limit, "written": [], "left_out": [], "errors": errors}


def mux_proof(errors, **options):
    """Errors in pin order on the data pins of mux4_2, alternating rise and fall."""
    pins = ("A0", "A1", "A2", "A3")
    return proof([record("mux4_2", pins[number // 2], ("rise", "fall")[number % 2], error)
                  for number, error in enumerate(errors)], **options)


# bins

def test_bin_counts_with_edges_and_open_bins():
    # -0.6, -0.55 and 1.3 sit exactly on edges, -0.7 and 1.5 lie beyond the outermost ones
    counts = group(mux_proof([-0.7, -0.55, -0.6, 1.3, 0.021, 1.5]))["classes"]["data"]["counts"]
    assert counts["rise"][0] == 1 and counts["rise"][1] == 1 and bin_label(1) == "-60 to -55"
    assert counts["fall"][bin_index(-55)] == 1 and bin_label(bin_index(-55)) == "-55 to -50"
    assert counts["fall"][BIN_COUNT - 1] == 2 and bin_label(BIN_COUNT - 1) == "130 and up"
    assert counts["rise"][bin_index(2.1)] == 1 and bin_label(bin_index(2.1)) == "0 to 5"
    assert sum(counts["rise"]) == 3 and sum(counts["fall"]) == 3


# statistics

@pytest.mark.parametrize("errors", [[-0.2, 0.15], [0.15, -0.2]])
def test_worst_error_in_either_order(errors):
    entry = group(mux_proof(errors))["classes"]["data"]
    assert entry["worst"]["error"] == -0.2
    row = next(line for line in section_lines([group(mux_proof(errors))]) if "| data |" in line)
    assert "| -20.0% |" in row


def test_limit_count_just_inside_and_past():
    entry = group(mux_proof([0.0999, -0.1001, -0.1, 0.1001]))["classes"]["data"]
    assert entry["pin_edges"] == 4 and entry["within"] == 2


# a class with no pin

def test_class_without_pin_in_table_and_figure(tmp_path):
    grouped = group(mux_proof([0.01, -0.02]))
    lines = section_lines([grouped])
    assert "| extracted | 10% | clock | no pin of this class | | | | |" in lines
    assert "| extracted | 10% | select | no pin of this class | | | | |" in lines
    path, panels = draw(grouped, tmp_path)
    assert path.name == "kit_error_extracted_tt.png" and path.exists()
    assert panels["clock"] == ["clock", "no pin of this class"]
    assert panels["data"] == ["data (2 pin edges)"]


# command-line faults

def write(path, text):
    path.write_text(text)
    return str(path)


def run(tmp_path, capsys, *files):
    status = main([*files, "--plots", str(tmp_path / "plots"), "--out", str(tmp_path / "section.md")])
    return status, capsys.readouterr().err


def test_missing_key_fails(tmp_path, capsys):
    broken = mux_proof([0.01])
    del broken["errors"][0]["kit_ff"]
    name = write(tmp_path / "kit.json", json.dumps(broken))
    status, message = run(tmp_path, capsys, name)
    assert status == 1 and name in message and "kit_ff" in message
    assert not (tmp_path / "section.md").exists()


def test_garbled_json_fails(tmp_path, capsys):
    name = write(tmp_path / "kit.json", '{"column": "extracted", ')
    status, message = run(tmp_path, capsys, name)
    assert status == 1 and name in message and "is not JSON" in message


@pytest.mark.parametrize("second, words", [
    (proof([record("mux4_2", "B", "rise", 0.01)], column="plain"), "unknown pin B"),
    (mux_proof([0.02]), "both proofs of the extracted column"),
    (mux_proof([0.02], column="plain", corner="ss"), "different corners"),
])
def test_bad_second_proof_fails(tmp_path, capsys, second, words):
    first = write(tmp_path / "first.json", json.dumps(mux_proof([0.01])))
    name = write(tmp_path / "second.json", json.dumps(second))
    status, message = run(tmp_path, capsys, first, name)
    assert status == 1 and name in message and words in message


def test_missing_file_fails(tmp_path, capsys):
    status, message = run(tmp_path, capsys, str(tmp_path / "absent.json"))
    assert status == 1 and "absent.json" in message


# real proofs

def test_real_proofs_draw(tmp_path, capsys):
    files = [PROOFS / column / "tt" / "kit.json" for column in ("extracted", "plain")]
    for path in files:
        assert path.is_file(), f"{path} is missing; make lib builds it"
    status, message = run(tmp_path, capsys, *map(str, files))
    assert status == 0, message
    for column in ("extracted", "plain"):
        png = tmp_path / "plots" / f"kit_error_{column}_tt.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 200_000
    assert (tmp_path / "section.md").read_text().startswith("## Kit error by pin class\n")
