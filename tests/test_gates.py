import json
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from pincouple import cells, kit
from pincouple.liberty.readback import library_pins
from pincouple.pending import read_pending
from pincouple.pincap.kitproof import limit_pct

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("extracted", "plain")
CORNER = "tt"
CORNER_NAME = "tt_025C_1v80"


def library(column):
    path = ROOT / "build" / "lib" / column / CORNER / f"pincouple_{column}__{CORNER_NAME}.lib"
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return path


def proof(column):
    path = ROOT / "build" / "proof" / column / CORNER / "kit.json"
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return json.loads(path.read_text())


# kit proof, read from the written library


@pytest.mark.parametrize("column", COLUMNS)
def test_kit_median_of_the_written_library(column):
    unit, written = library_pins(library(column))
    assert sorted(written) == proof(column)["written"]
    errors = []
    for cell, pins in written.items():
        shipped = kit.kit_pin_caps(cell, CORNER_NAME)
        assert sorted(pins) == sorted(shipped)
        for pin, values in pins.items():
            for key in ("rise_capacitance", "fall_capacitance"):
                errors.append(abs(values[key] - shipped[pin][key]) / shipped[pin][key] * 100)
    median = statistics.median(errors)
    assert median <= limit_pct(column), f"{column} median error {median:.1f}% misses {limit_pct(column)}%"


@pytest.mark.parametrize("column", COLUMNS)
def test_left_out_cells_stand_on_the_pending_list(column):
    rows = {row.key: row for row in read_pending(ROOT / "signoff" / "pending")}
    result = proof(column)
    for cell in result["left_out"]:
        key = f"pincouple-{column}:liberty:{cell}/{CORNER}/present"
        assert key in rows, f"{cell} is left out of the {column} library but has no pending row {key}"
        assert f"{result['cell_median_pct'][cell]:.1f}%" in rows[key].reason
    for key in rows:
        match = re.fullmatch(rf"pincouple-{column}:liberty:(\S+)/{CORNER}/present", key)
        if match:
            assert match.group(1) in result["left_out"], f"{key} stands for a cell that is written"


# Yosys maps each cell's own function with each written library. ABC refuses a library of
# fewer cell classes than it needs, which our two-cell and one-cell libraries are; while it does,
# the miss stands on signoff/pending as plan:landing:yosys-map, and this test holds it there.

YOSYS_ROW = "plan:landing:yosys-map"


def verilog_expression(function: str) -> str:
    return function.replace("!", "~")


def map_with_yosys(name, path, folder):
    cell = cells.cell(name)
    ports = ", ".join([*(f"input {pin}" for pin in cell.inputs), *(f"output {pin}" for pin in cell.outputs)])
    body = "\n".join(f"  assign {output} = {verilog_expression(cell.functions[output])};" for output in cell.outputs)
    design = folder / f"{kit.short_name(name)}.v"
    design.write_text(f"module small ({ports});\n{body}\nendmodule\n")
    script = f"read_verilog {design}; read_liberty -lib {path}; synth -top small; abc -liberty {path}; opt_clean; stat"
    return subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)


def test_yosys_maps_a_small_design(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    refused = []
    for column in COLUMNS:
        path = library(column)
        _, written = library_pins(path)
        for name in written:
            process = map_with_yosys(name, path, tmp_path)
            output = process.stdout + process.stderr
            if process.returncode != 0:
                assert re.search(r"Library with only \d+ cell classes cannot be used", output), (
                    f"{column} {name}: yosys failed for another reason\n{output[-2000:]}"
                )
                refused.append(f"{column} {kit.short_name(name)}")
                continue
            report = output.split("Printing statistics")[-1]
            used = set(re.findall(r"(sky130_fd_sc_hd__\w+)", report))
            assert used and used <= set(written), f"{column} {name}: mapped to {used}"
            assert not re.findall(r"\$_\w+_", report), f"{column} {name}: unmapped gates left"
    rows = {row.key for row in read_pending(ROOT / "signoff" / "pending")}
    if refused:
        assert YOSYS_ROW in rows, f"ABC refused {refused} and {YOSYS_ROW} is not on the pending list"
    else:
        assert YOSYS_ROW not in rows, f"every library maps, so {YOSYS_ROW} must leave the pending list"
