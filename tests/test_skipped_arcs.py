import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.liberty import readback, writer
from pincouple.pincap.kitproof import cell_verdict
from pincouple.timing import characterise, report
from pincouple.timing.kitproof import ProofError, proof, read_results

PROJECT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__clkinv_8"
TIMING_CASES = PROJECT / "tests" / "cases" / "timing_report"


def measurement(rise_error, fall_error, column="extracted", cell=CELL):
    """clkinv_8 A at the written slew, free and held, off the kit's own values by the given errors."""
    shipped = kit.kit_pin_caps(cell, "tt_025C_1v80")["A"]
    values = {"rise": shipped["rise_capacitance"] * 1e3 * (1 + rise_error),
              "fall": shipped["fall_capacitance"] * 1e3 * (1 + fall_error)}
    records = [
        {"pin": "A", "edge": edge, "state": {}, "mode": mode, "slew_ns": 0.15, "threshold_ff": value - shift,
         "swing_ff": value - shift, "switching": True, "outputs_before": {"Y": 1}, "outputs_after": {"Y": 0}}
        for edge, value in values.items()
        for mode, shift in (("free", 0.0), ("clamped", 0.25))
    ]
    return {"cell": cell, "column": column, "corner": "tt", "written_slew_ns": 0.15, "slew_grid_ns": [0.15],
            "written_states": {"A/rise": {}, "A/fall": {}}, "records": records}


def run_arcs(tmp_path, monkeypatch, found, *options, column="extracted"):
    """The arcs step on a written measurement, with the characterisation itself replaced by a stand-in
    that records its calls, so that no ngspice runs."""
    calls = []

    def stand_in(*arguments):
        calls.append(arguments)
        return {"cell": CELL, "column": column, "characterised": True, "arcs": [],
                "tally": {"instances": 0, "decks": 0, "ngspice_runs": 0, "instance_steps": 0, "seconds": 0.0,
                          "ngspice_cpu_s": 0.0, "decks_without_cpu": 0}}

    monkeypatch.setattr(characterise, "characterise_cell", stand_in)
    path = tmp_path / "measurement.json"
    path.write_text(found if isinstance(found, str) else json.dumps(found))
    out = tmp_path / "arcs.json"
    code = characterise.main([CELL, "--column", column, "--models", str(tmp_path / "none.lib.spice"),
                              "--measurement", str(path), *options, "--out", str(out)])
    return code, calls, out


# the arcs step

@pytest.mark.parametrize("errors", [(0.1002, 0.1000), (0.1000, 0.1002)])
def test_cell_just_past_the_kit_median_is_not_characterised(tmp_path, monkeypatch, capsys, errors):
    code, calls, out = run_arcs(tmp_path, monkeypatch, measurement(*errors), "--skip-left-out")
    assert code == 0 and calls == []
    result = json.loads(out.read_text())
    assert result["characterised"] is False and result["arcs"] == []
    assert result["left_out_by"]["median_pct"] == pytest.approx(10.01)
    assert result["left_out_by"]["limit_pct"] == 10.0
    assert result["tally"]["decks"] == 0
    line = capsys.readouterr().out.strip()
    assert line == ("arcs: clkinv_8 extracted is not characterised, its pin capacitance misses the kit median "
                    "(10.0% against 10%), so it is left out of the library; make lib characterises it")


@pytest.mark.parametrize("errors", [(0.0998, 0.1000), (0.1000, 0.0998)])
def test_cell_just_inside_the_kit_median_is_characterised(tmp_path, monkeypatch, errors):
    code, calls, out = run_arcs(tmp_path, monkeypatch, measurement(*errors), "--skip-left-out")
    assert code == 0 and len(calls) == 1
    assert json.loads(out.read_text())["characterised"] is True


def test_plain_column_takes_its_own_limit(tmp_path, monkeypatch):
    code, calls, _ = run_arcs(tmp_path, monkeypatch, measurement(0.2, -0.2, column="plain"), "--skip-left-out",
                              column="plain")
    assert code == 0 and len(calls) == 1


def test_without_the_option_a_left_out_cell_is_characterised(tmp_path, monkeypatch):
    # make lib characterises every cell, so the reports keep every figure
    code, calls, out = run_arcs(tmp_path, monkeypatch, measurement(0.5, 0.5))
    assert code == 0 and len(calls) == 1
    assert json.loads(out.read_text())["characterised"] is True


def test_verdict_is_the_column_proofs():
    assert cell_verdict(measurement(0.1002, 0.1), "extracted") == {
        "cell": CELL, "median_pct": pytest.approx(10.01), "limit_pct": 10.0, "passes": False}
    assert cell_verdict(measurement(0.0998, 0.1), "extracted")["passes"] is True


def test_skip_needs_the_measurement(tmp_path):
    with pytest.raises(SystemExit):
        characterise.main([CELL, "--column", "extracted", "--models", "none", "--skip-left-out",
                           "--out", str(tmp_path / "arcs.json")])


@pytest.mark.parametrize("found, message", [
    ("{\"cell\": ", "is not JSON"),
    ("[]", "holds no cell"),
    (measurement(0.5, 0.5, cell="sky130_fd_sc_hd__clkinv_4"), "is of sky130_fd_sc_hd__clkinv_4"),
    (dict(measurement(0.5, 0.5), corner="ss"), "is at ss, not at tt"),
    (dict(measurement(0.5, 0.5), records=[]), "measured pins"),
])
def test_garbled_measurement_fails(tmp_path, monkeypatch, capsys, found, message):
    code, calls, out = run_arcs(tmp_path, monkeypatch, found, "--skip-left-out")
    assert code == 1 and calls == [] and not out.exists()
    assert message in capsys.readouterr().err


def test_missing_measurement_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "characterise_cell", None)
    code = characterise.main([CELL, "--column", "extracted", "--models", "none", "--measurement",
                              str(tmp_path / "none.json"), "--skip-left-out", "--out", str(tmp_path / "arcs.json")])
    assert code == 1 and "cannot read" in capsys.readouterr().err


# what the later steps make of a skipped cell

def skipped_result(cell="sky130_fd_sc_hd__case_nand2", column="extracted"):
    return {"generator": "python -m pincouple arcs --skip-left-out", "characterised": False, "cell": cell,
            "column": column, "corner": "tt", "left_out_by": {"check": "kit median of pin capacitance",
                                                              "median_pct": 16.1, "limit_pct": 10.0},
            "time_unit": "1ns", "load_unit": "pf", "arcs": [], "unwritten": [], "tally": {}}


def test_timing_proof_lists_a_skipped_cell_and_judges_the_rest(tmp_path):
    path = tmp_path / "skipped.json"
    path.write_text(json.dumps(skipped_result()))
    result = proof(read_results([TIMING_CASES / "a21oi_extracted.json", path]), "extracted", kit_path=TIMING_CASES / "kit.lib")
    assert result["not_characterised"] == {"sky130_fd_sc_hd__case_nand2": skipped_result()["left_out_by"]}
    assert result["written"] == ["sky130_fd_sc_hd__case_a21oi"] and result["left_out"] == []


def test_timing_proof_of_skipped_cells_alone_fails(tmp_path):
    path = tmp_path / "skipped.json"
    path.write_text(json.dumps(skipped_result()))
    with pytest.raises(ProofError, match="no cell of the extracted column has characterised arcs"):
        proof(read_results([path]), "extracted", kit_path=TIMING_CASES / "kit.lib")


@pytest.mark.parametrize("value", ["false", 0, None])
def test_garbled_characterised_flag_fails(value):
    with pytest.raises(ValueError, match="characterised is"):
        writer.characterised(dict(skipped_result(), characterised=value))


def test_skipped_result_with_arcs_fails():
    with pytest.raises(ValueError, match="not characterised, but 1 arcs are given"):
        writer.characterised(dict(skipped_result(), arcs=[{}]))


@pytest.mark.parametrize("flag, message", [(False, "the report needs every cell characterised"),
                                           ("no", "characterised is 'no'")])
def test_timing_report_refuses_a_skipped_or_garbled_result(tmp_path, capsys, flag, message):
    path = tmp_path / "skipped.json"
    path.write_text(json.dumps(dict(skipped_result(), characterised=flag)))
    out = tmp_path / "timing.md"
    code = report.main([str(path), "--proof", str(path), "--signoff", str(path), "--out", str(out)])
    assert code == 1 and message in capsys.readouterr().err and not out.exists()


def test_readback_refuses_a_written_cell_whose_arcs_were_skipped(tmp_path):
    library = tmp_path / "empty.lib"
    library.write_text('library ("empty") {\n  time_unit : "1ns";\n}\n')
    problems = readback.compare_timing(library, [skipped_result()], left_out=[])
    assert problems == ["sky130_fd_sc_hd__case_nand2 is not left out, but its arcs were not characterised"]
    assert readback.compare_timing(library, [skipped_result()], left_out=["sky130_fd_sc_hd__case_nand2"]) == []


def test_merge_refuses_a_written_cell_whose_arcs_were_skipped(tmp_path, capsys):
    cell = CELL
    files = {"proof.json": {"column": "extracted", "written": [cell], "left_out": []},
             "timing.json": {"column": "extracted", "written": [cell], "left_out": [], "cells": {}},
             "direct.json": {"column": "extracted", "written": [cell], "left_out": [], "not_proved": [], "cells": {}},
             "arcs.json": skipped_result(cell)}
    for name, data in files.items():
        (tmp_path / name).write_text(json.dumps(data))
    (tmp_path / "left-out").write_text("")
    (tmp_path / "group.lib").write_text("")
    code = writer.main_merge([str(tmp_path / "group.lib"), "--column", "extracted", "--proof", str(tmp_path / "proof.json"),
                              "--timing-proof", str(tmp_path / "timing.json"), "--direct-proof", str(tmp_path / "direct.json"),
                              "--arcs", str(tmp_path / "arcs.json"),
                              "--left-out", str(tmp_path / "left-out"), "--out", str(tmp_path / "merged.lib")])
    assert code == 1
    assert "is written by the kit proofs, but its arcs were not characterised" in capsys.readouterr().err
    assert not (tmp_path / "merged.lib").exists()


# make

ARCS = "build/arcs/plain/tt/sky130_fd_sc_hd__clkinv_8.json"
DIRECT = "build/proof/plain/tt/direct/sky130_fd_sc_hd__clkinv_8.json"


def make_environment():
    # make test runs pytest, and its own variables (ARC_CELLS=kept among them) would reach these
    # runs through MAKEFLAGS
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return dict(environment, PDK_ROOT=str(kit.pdk_root()))


def make(folder, *arguments):
    run = subprocess.run(["make", *arguments], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=make_environment())
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def arcs_commands(output):
    return [line for line in output.splitlines() if "-m pincouple arcs " in line]


@pytest.fixture
def project(tmp_path):
    """A copy of the project's make files and sources whose build folder holds every prerequisite of
    one arcs result, each newer than what it is made from, so that make dry runs show what it remakes."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(PROJECT / name, tmp_path / name)
    for name in ("pincouple", "decks", "tcl", "signoff", ".ci"):
        shutil.copytree(PROJECT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    later = time.time() + 100
    made = [".venv/.installed", "build/magic/sky130A.tech"]
    made += [f"build/netlists/{column}/sky130_fd_sc_hd__{cell}.spice"
             for column in ("extracted", "conly", "connectivity", "plain")
             for cell in ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2", "ebufn_4", "sdfrtp_1", "buf_2", "clkbuf_8",
                          "nand2_1", "inv_1", "inv_2", "inv_4", "inv_8", "inv_16")]
    made += ["build/models/tt/sky130_subset.lib.spice", "build/arcs/plan.txt", "build/proof/plan.txt",
             "build/meas/plain/tt/sky130_fd_sc_hd__clkinv_8.json", ARCS, DIRECT]
    for number, name in enumerate(made):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("{}\n")
        os.utime(path, (later + number, later + number))
    return tmp_path


def write_result(folder, characterised_flag):
    path = folder / ARCS
    stamp = path.stat().st_mtime
    path.write_text(json.dumps({"generator": "python -m pincouple arcs", "characterised": characterised_flag}, indent=1))
    os.utime(path, (stamp, stamp))


def test_make_test_asks_the_arcs_step_to_skip_left_out_cells(project):
    write_result(project, True)
    os.utime(project / "build/meas/plain/tt/sky130_fd_sc_hd__clkinv_8.json")
    assert [line for line in arcs_commands(make(project, "-n", ARCS, "ARC_CELLS=kept")) if "--skip-left-out" in line]
    assert not [line for line in arcs_commands(make(project, "-n", ARCS)) if "--skip-left-out" in line]
    assert arcs_commands(make(project, "-n", ARCS))
    dry = make(project, "-n", "test")
    assert 'ARC_CELLS=kept' in dry and "make" in dry


def test_make_lib_remakes_a_skipped_result(project):
    write_result(project, False)
    assert arcs_commands(make(project, "-n", ARCS)), "make lib keeps a result that make test skipped"
    assert arcs_commands(make(project, "-n", ARCS, "ARC_CELLS=kept")) == []


def test_make_lib_keeps_a_whole_result(project):
    write_result(project, True)
    assert arcs_commands(make(project, "-n", ARCS)) == []


def direct_commands(output):
    return [line for line in output.splitlines() if "-m pincouple direct " in line]


def write_proof(folder, proved_flag):
    path = folder / DIRECT
    stamp = path.stat().st_mtime
    path.write_text(json.dumps({"generator": "python -m pincouple direct", "proved": proved_flag}, indent=1))
    os.utime(path, (stamp, stamp))


def test_make_test_asks_the_proof_to_skip_left_out_cells(project):
    write_proof(project, True)
    os.utime(project / "build/meas/plain/tt/sky130_fd_sc_hd__clkinv_8.json")
    assert [line for line in direct_commands(make(project, "-n", DIRECT, "ARC_CELLS=kept")) if "--skip-left-out" in line]
    assert direct_commands(make(project, "-n", DIRECT))
    assert not [line for line in direct_commands(make(project, "-n", DIRECT)) if "--skip-left-out" in line]


def test_make_lib_remakes_a_proof_that_make_test_skipped(project):
    write_proof(project, False)
    assert direct_commands(make(project, "-n", DIRECT)), "make lib keeps a proof that make test skipped"
    assert direct_commands(make(project, "-n", DIRECT, "ARC_CELLS=kept")) == []
    write_proof(project, True)
    assert direct_commands(make(project, "-n", DIRECT)) == []


def test_make_refuses_another_arc_mode(project):
    run = subprocess.run(["make", "-n", ARCS, "ARC_CELLS=some"], cwd=project, capture_output=True, text=True,
                         timeout=600, env=make_environment())
    assert run.returncode != 0 and "ARC_CELLS is 'some', not all or kept" in run.stderr
