import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pincouple import kit
from pincouple.liberty import writer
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


def test_opensta_reads_the_timing_group(tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    path = library(tmp_path, [writer.cell_group(measurement(), 1e-12, arcs())])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell timing/sky130_fd_sc_hd__clkinv_8\nexit\n")
    process = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "A -> Y" in output and "combinational" in output
