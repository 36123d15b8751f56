from pathlib import Path

import numpy as np
import pytest

from pincouple import kit
from pincouple.liberty import readback, writer
from tests.test_summary_readback import Header, measurement

INDEX_1 = [0.01, 0.1, 1.5]
INDEX_2 = [0.0005, 0.01, 0.2, 1.0]


def arc(passes=True):
    tables = {}
    for offset, name in enumerate(writer.TABLE_ORDER):
        tables[name] = [[0.01 * (offset + 1) + 0.1 * i + 0.3 * j + 0.001 * i * j for j in range(len(INDEX_2))]
                        for i in range(len(INDEX_1))]
    return {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate", "timing_type": "combinational",
            "index_1": INDEX_1, "index_2": INDEX_2, "tables": tables, "passes": passes,
            "between_points_worst": {"table": "cell_fall", "error_ps": -6.5, "error_pct": -5.4, "slew": 0.05,
                                     "load": 0.1}}


def arcs(passes=True):
    return {"cell": "sky130_fd_sc_hd__clkinv_8", "column": "extracted", "arcs": [arc(passes)]}


def library(tmp_path, groups):
    body = "".join(groups)
    path = tmp_path / "timing.lib"
    path.write_text("\n".join(writer.header_lines(Header, "timing") + writer.template_lines(body)) + "\n" + body + "}\n")
    return path


def test_timing_group_reads_back(tmp_path):
    path = library(tmp_path, [writer.cell_group(measurement(), 1e-12, arcs())])
    cell = next(group for group in kit.read_liberty(path).groups if group.name == "cell")
    output = next(group for group in cell.groups if group.name == "pin" and group.args == ["Y"])
    assert output.attributes["max_capacitance"][0] == "1.0000000"
    timing = next(group for group in output.groups if group.name == "timing")
    assert timing.attributes["related_pin"][0] == "A"
    assert timing.attributes["timing_sense"][0] == "negative_unate"
    tables = {group.name: group for group in timing.groups}
    assert list(tables) == list(writer.TABLE_ORDER)
    for name, table in tables.items():
        assert table.args == ["pincouple_delay_3x4"]
        values = [args for key, args, _ in table.complex if key == "values"][0]
        rows = [[float(item) for item in row.split(",")] for row in values]
        assert np.allclose(rows, arc()["tables"][name], atol=5e-8, rtol=0)
    assert 'lu_table_template ("pincouple_delay_3x4")' in path.read_text()


def test_table_that_does_not_fit_its_axes_fails():
    broken = arcs()
    broken["arcs"][0]["tables"]["cell_rise"] = broken["arcs"][0]["tables"]["cell_rise"][:-1]
    with pytest.raises(ValueError, match="does not fit its axes"):
        writer.cell_group(measurement(), 1e-12, broken)


def test_arcs_of_another_cell_or_column_fail():
    other = arcs()
    other["column"] = "plain"
    with pytest.raises(ValueError, match="given with the measurement"):
        writer.cell_group(measurement(), 1e-12, other)


def test_missed_arc_is_named_with_its_error():
    assert writer.arcs_missing(arcs()) == []
    missing = writer.arcs_missing(arcs(passes=False))
    assert missing == ["A to Y cell_fall -6.50 ps (-5.40%) at 0.05 ns, 0.1 pF"]


def test_opensta_reads_the_timing_group(tmp_path, opensta):
    path = library(tmp_path, [writer.cell_group(measurement(), 1e-12, arcs())])
    output = opensta(tmp_path, path, ("sky130_fd_sc_hd__clkinv_8",))
    assert "A -> Y" in output and "combinational" in output


# timing readback

def written_library(tmp_path):
    return library(tmp_path, [writer.cell_group(measurement(), 1e-12, arcs())])


def test_timing_readback_of_a_clean_library_passes(tmp_path):
    assert readback.compare_timing(written_library(tmp_path), [arcs()], []) == []


@pytest.mark.parametrize("shift, fails", [(0.4e-7, False), (0.6e-7, True), (-0.6e-7, True)])
def test_timing_readback_just_either_side_of_the_printed_precision(tmp_path, shift, fails):
    path = written_library(tmp_path)
    moved = arcs()
    moved["arcs"][0]["tables"]["rise_transition"][2][3] += shift
    problems = readback.compare_timing(path, [moved], [])
    assert bool(problems) == fails
    if fails:
        assert "rise_transition [2][3]" in problems[0]


def test_timing_readback_catches_swapped_edges_and_sense(tmp_path):
    path = written_library(tmp_path)
    swapped = arcs()
    tables = swapped["arcs"][0]["tables"]
    tables["cell_rise"], tables["cell_fall"] = tables["cell_fall"], tables["cell_rise"]
    swapped["arcs"][0]["timing_sense"] = "positive_unate"
    problems = readback.compare_timing(path, [swapped], [])
    assert any("timing_sense" in problem for problem in problems)
    assert any("cell_rise [0][0]" in problem for problem in problems)
    assert any("cell_fall [0][0]" in problem for problem in problems)


def test_timing_readback_of_a_missing_arc_or_cell(tmp_path):
    path = written_library(tmp_path)
    extra = arcs()
    extra["arcs"].append(dict(arc(), related_pin="B"))
    assert readback.compare_timing(path, [extra], []) == [
        "sky130_fd_sc_hd__clkinv_8 B to Y combinational negative_unate: measured but not in the library"]
    other = dict(arcs(), cell="sky130_fd_sc_hd__a2bb2oi_1")
    assert "is not in" in readback.compare_timing(path, [other], [])[0]
    assert readback.compare_timing(path, [other], ["sky130_fd_sc_hd__a2bb2oi_1"]) == []


def test_timing_readback_of_a_garbled_table_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    start = text.index("        index_2", text.index("cell_fall ("))
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(readback.ReadbackError, match="cell_fall lacks its index or values"):
        readback.compare_timing(path, [arcs()], [])


def test_readback_leaves_out_what_merge_leaves_out():
    """A cell whose arc misses the check between points is left out by merge, so readback must not
    expect it in the library; one that only a proof leaves out is left out too."""
    proofs = {"left_out": ["sky130_fd_sc_hd__mux4_2"]}, {"left_out": ["sky130_fd_sc_hd__a2bb2oi_1"]}
    missed = dict(arcs(passes=False), cell="sky130_fd_sc_hd__fa_2")
    assert readback.left_out_cells(*proofs, [arcs(), missed]) == [
        "sky130_fd_sc_hd__a2bb2oi_1", "sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__mux4_2"]
    assert readback.left_out_cells(*proofs, [arcs()]) == ["sky130_fd_sc_hd__a2bb2oi_1", "sky130_fd_sc_hd__mux4_2"]
    with pytest.raises(KeyError):
        readback.left_out_cells({}, proofs[1], [arcs()])


def test_readback_leaves_out_what_the_direct_proof_leaves_out_or_did_not_prove():
    proofs = {"left_out": []}, {"left_out": []}
    direct = {"left_out": ["sky130_fd_sc_hd__fa_2"], "not_proved": ["sky130_fd_sc_hd__ebufn_4"]}
    assert readback.left_out_cells(*proofs, [arcs()], None, direct) == ["sky130_fd_sc_hd__ebufn_4",
                                                                       "sky130_fd_sc_hd__fa_2"]
    with pytest.raises(KeyError):
        readback.left_out_cells(*proofs, [arcs()], None, {"left_out": []})


def test_readback_of_a_cell_left_out_by_a_missed_arc(tmp_path):
    path = written_library(tmp_path)
    missed = dict(arcs(passes=False), cell="sky130_fd_sc_hd__fa_2")
    left_out = readback.left_out_cells({"left_out": []}, {"left_out": []}, [arcs(), missed])
    assert readback.compare_timing(path, [arcs(), missed], left_out) == []
    # a cell written though its arc missed: the capacitance readback names it
    left_out = readback.left_out_cells({"left_out": []}, {"left_out": []}, [arcs(passes=False)])
    problems = readback.compare(path, [measurement()], left_out)
    assert f"sky130_fd_sc_hd__clkinv_8 is left out (by a kit proof, the direct-run proof or a missed arc) but stands in {path}" in problems
