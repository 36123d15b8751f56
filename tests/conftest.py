"""Fixtures that several test modules share: the Magic technology copy and one extraction of each
cell, made once per test session."""

import shutil
import subprocess

import pytest

from pincouple import magictech, netlists

EXTRACTED_CELLS = ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2", "ebufn_4", "sdfrtp_1", "buf_2", "clkbuf_8", "nand2_1")


@pytest.fixture(scope="session")
def tech(tmp_path_factory):
    path = tmp_path_factory.mktemp("magic") / "sky130A.tech"
    magictech.write_copy(path)
    return path


@pytest.fixture(scope="session")
def extracted(tmp_path_factory, tech):
    """The folder of the extracted, C-only and connectivity netlists of every cell, and each
    cell's Extraction. Tests read it and write their own files elsewhere."""
    out = tmp_path_factory.mktemp("netlists")
    return out, {cell: netlists.extract(cell, out, tech, keep=True) for cell in EXTRACTED_CELLS}


def _read_with_opensta(folder, library, cells=()):
    """Reads a Liberty file with OpenSTA, reports the timing of the given cells and returns the
    output; the read must end cleanly with no warning and no error."""
    assert shutil.which("sta"), "sta is not on PATH"
    script = folder / "read.tcl"
    lines = [f"read_liberty {library}", *(f"report_lib_cell timing/{cell}" for cell in cells), 'puts "read done"']
    script.write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0 and "read done" in output, output
    assert "Warning" not in output and "Error" not in output, output
    return output


@pytest.fixture
def opensta():
    return _read_with_opensta
