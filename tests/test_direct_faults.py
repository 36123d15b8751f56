import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__clkinv_8"
COLUMNS = ("extracted", "plain")


def built(path: Path) -> Path:
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return path


def patched_copy(tmp_path, patch_name):
    """The package with one deliberate test bug applied, in a folder of its own."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "pincouple", copy / "pincouple")
    patch = ROOT / "tests" / "faults" / patch_name
    process = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    return copy


def judged(code_root, column, out):
    """The clkinv_8 proof of the build, judged by the package at code_root."""
    result = built(ROOT / "build" / "proof" / column / "tt" / "direct" / f"{CELL}.json")
    measurement = built(ROOT / "build" / "meas" / column / "tt" / f"{CELL}.json")
    process = subprocess.run([sys.executable, "-m", "pincouple", "directproof", str(result), "--measurements",
                              str(measurement), "--column", column, "--out", str(out)],
                             cwd=code_root, env=dict(os.environ, PYTHONPATH=str(code_root)),
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    return json.loads(out.read_text())


@pytest.mark.parametrize("column", COLUMNS)
def test_clean_writer_passes_the_proof(tmp_path, column):
    assert judged(ROOT, column, tmp_path / "direct.json")["written"] == [CELL]


@pytest.mark.parametrize("column", COLUMNS)
def test_rise_fall_swap_fails_the_proof(tmp_path, column):
    found = judged(patched_copy(tmp_path, "liberty_rise_fall_swap.patch"), column, tmp_path / "direct.json")
    assert found["left_out"] == [CELL]
    assert found["cells"][CELL]["misses"] == len(found["cells"][CELL]["cases"])


# The held value moves clkinv_8 A by well under the proof's 5% limit (reports/pincap_tt.md gives the
# figure per driver), so this fault stays a listed miss: signoff/pending row plan:R1:held-fault-by-proof.
@pytest.mark.xfail(strict=True, reason="the held value of clkinv_8 A lies within the proof's limit of C_eq, so the "
                                       "direct-run proof can't see the held-as-Miller fault; the readback catches it")
@pytest.mark.parametrize("column", COLUMNS)
def test_held_as_free_fails_the_proof(tmp_path, column):
    found = judged(patched_copy(tmp_path, "liberty_held_as_free.patch"), column, tmp_path / "direct.json")
    assert found["left_out"] == [CELL]
