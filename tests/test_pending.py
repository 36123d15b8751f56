import subprocess
import sys
from pathlib import Path

import pytest

from pincouple.pending import PendingError, Row, accuracy_rows, main, read_pending

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).parent.parent


def row(key, line=1):
    fields = key.split(":")
    return Row(key, fields[0], fields[1], fields[2] if len(fields) == 3 else None, "reason", line)


# accuracy rows

@pytest.mark.parametrize("case, check, item", [
    ("arcs_item", "arcs", "sky130_fd_sc_hd__inv_1/tt/A"),
    ("arcs_bare", "arcs", None),
    ("reference_item", "reference", "tt"),
    ("reference_bare", "reference", None),
    ("arcs_no_name", "arcs", "sky130_fd_sc_hd__nand2_1/tt"),
])
def test_accuracy_row_fails(case, check, item, capsys):
    rows = read_pending(CASES / f"{case}.txt")
    assert [(r.check, r.item) for r in accuracy_rows(rows)] == [(check, item)]
    assert main([str(CASES / f"{case}.txt")]) == 1
    assert rows[0].key in capsys.readouterr().err


def test_accuracy_row_without_name_reads_empty_name():
    assert read_pending(CASES / "arcs_no_name.txt")[0].name == ""


def test_accuracy_check_in_capitals_fails():
    assert main([str(CASES / "arcs_upper.txt")]) == 1


def test_accuracy_rows_found_in_either_order():
    plan, arcs, reference = row("plan:R1:x"), row("*:arcs:y"), row("pincouple:reference")
    assert accuracy_rows([plan, arcs, reference]) == [arcs, reference]
    assert accuracy_rows([reference, arcs, plan]) == [reference, arcs]


def test_check_names_near_accuracy_pass():
    rows = [row("pincouple:arc"), row("pincouple:arcsx"), row("pincouple:liberty:arcs"),
            row("arcs:liberty")]
    assert accuracy_rows(rows) == []


def test_mixed_list_names_each_accuracy_row(capsys):
    assert main([str(CASES / "mixed.txt")]) == 1
    err = capsys.readouterr().err
    assert "mixed.txt:3: pincouple:reference:tt" in err
    assert "mixed.txt:5: *:arcs:sky130_fd_sc_hd__inv_1/tt/A" in err
    assert "pincouple:liberty" not in err


# rows that may stand

def test_plan_row_passes(capsys):
    rows = read_pending(CASES / "plan.txt")
    assert rows == [Row("plan:R1:direct-run-proof", "plan", "R1", "direct-run-proof",
                        "the direct-run proof is not built yet", 1)]
    assert main([str(CASES / "plan.txt")]) == 0
    assert "plan:R1:direct-run-proof  the direct-run proof is not built yet" in capsys.readouterr().out


def test_tool_row_passes():
    rows = read_pending(CASES / "tool.txt")
    assert rows[0].reason.startswith("tool:")
    assert rows[0].item == "*"
    assert main([str(CASES / "tool.txt")]) == 0


def test_comments_and_blank_lines_skipped():
    rows = read_pending(CASES / "comments.txt")
    assert [(r.line, r.key) for r in rows] == [
        (3, "plan:R1:direct-run-proof"),
        (5, "pincouple-base:liberty:sky130_fd_sc_hd__mux4_2/tt/present"),
        (7, "pincouple:liberty:tt/present"),
    ]
    assert rows[1].reason == "not built yet"


def test_empty_list_passes(capsys):
    assert main([str(CASES / "empty.txt")]) == 0
    assert "(0)" in capsys.readouterr().out


def test_three_fields_pass():
    assert read_pending(CASES / "three_fields.txt")[0].item == "sky130_fd_sc_hd__inv_1/tt/present"


# garbled lists

@pytest.mark.parametrize("case, line, words", [
    ("no_reason", 3, "no reason"),
    ("empty_check", 1, "empty CHECK"),
    ("empty_item", 1, "empty ITEM"),
    ("four_fields", 1, "more than three"),
    ("one_field", 1, "NAME:CHECK"),
    ("bad_char", 1, "only letters"),
    ("star_check", 1, "CHECK may not"),
    ("slash_name", 1, "NAME may not"),
    ("not_utf8", 1, "UTF-8"),
])
def test_garbled_row_fails(case, line, words, capsys):
    path = CASES / f"{case}.txt"
    with pytest.raises(PendingError, match=words) as caught:
        read_pending(path)
    assert f"{case}.txt:{line}:" in str(caught.value)
    assert main([str(path)]) == 2
    assert f"{case}.txt:{line}:" in capsys.readouterr().err


def test_repeated_key_fails_with_both_lines(capsys):
    path = CASES / "duplicate.txt"
    with pytest.raises(PendingError, match=r"duplicate\.txt:4: .*plan:R1:direct-run-proof.*line 2"):
        read_pending(path)
    assert main([str(path)]) == 2
    err = capsys.readouterr().err
    assert "duplicate.txt:4:" in err and "line 2" in err


def test_missing_file_fails(capsys):
    path = CASES / "absent.txt"
    assert not path.exists()
    with pytest.raises(PendingError, match="absent.txt"):
        read_pending(path)
    assert main([str(path)]) == 2
    assert "absent.txt" in capsys.readouterr().err


def test_folder_instead_of_file_fails():
    assert main([str(CASES)]) == 2


@pytest.mark.parametrize("argv", [[], [str(CASES / "plan.txt"), str(CASES / "tool.txt")]])
def test_wrong_arguments_fail(argv):
    assert main(argv) == 2


# command line

def test_dispatcher_runs_guard():
    result = subprocess.run(
        [sys.executable, "-m", "pincouple", "pending", str(CASES / "mixed.txt")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert result.stdout.startswith("Pending rows in ")
    assert "pincouple:liberty:sky130_fd_sc_hd__mux4_2/tt/present  not built yet" in result.stdout
    assert "*:arcs:sky130_fd_sc_hd__inv_1/tt/A" in result.stderr


# tool rows on accuracy checks

@pytest.mark.parametrize("name, key", [
    ("arcs_run_tool.txt", "pincouple:arcs:run"),
    ("reference_run_tool.txt", "pincouple:reference:run"),
    ("reference_run_tool_capitals.txt", "pincouple:Reference:run"),
])
def test_tool_row_on_the_run_item_fails(name, key, capsys):
    rows = read_pending(CASES / name)
    assert rows[0].reason.startswith("tool:")
    assert [row.key for row in accuracy_rows(rows)] == [key]
    assert main([str(CASES / name)]) == 1
    assert f"{name}:1: {key} waives" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["arcs_run_plain.txt", "arcs_item_tool.txt"])
def test_accuracy_row_on_run_item_or_with_tool_reason_fails(name):
    assert len(accuracy_rows(read_pending(CASES / name))) == 1
    assert main([str(CASES / name)]) == 1
