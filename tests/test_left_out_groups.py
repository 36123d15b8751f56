import json
import re

import pytest

from pincouple import kit
from pincouple.liberty import readback, writer
from tests.test_liberty_flop import EBUFN, FLOP, buffer_arcs, buffer_measurement, flop_arcs, flop_measurement
from tests.test_liberty_timing import library

Z_ROW = writer.LeftOut({f"{EBUFN}/Z": "signoff's arcs check"})
TE_B_ROW = writer.LeftOut({f"{EBUFN}/Z/TE_B": "signoff's arcs check"})


def pin_of(path, cell, name):
    cells = {group.args[0]: group for group in kit.read_liberty(path).groups if group.name == "cell"}
    return next(group for group in cells[cell].groups if group.name == "pin" and group.args == [name])


def timing_of(pin):
    return [(group.attributes["related_pin"][0], group.attributes["timing_type"][0])
            for group in pin.groups if group.name == "timing"]


def buffer_library(tmp_path, left_out=None):
    tmp_path.mkdir(exist_ok=True)
    return library(tmp_path, [writer.cell_group(buffer_measurement(), 1e-12, buffer_arcs(), left_out)])


# written cell group

def test_written_group_lacks_the_listed_groups_and_keeps_the_pin(tmp_path):
    whole = pin_of(buffer_library(tmp_path / "whole"), EBUFN, "Z")
    written = pin_of(buffer_library(tmp_path / "written", Z_ROW), EBUFN, "Z")
    assert timing_of(whole) == [("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")]
    assert timing_of(written) == []
    for key in ("three_state", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "function"):
        assert written.attributes[key][0] == whole.attributes[key][0], key
    assert written.attributes["max_capacitance"][0] == "1.0000000"


def test_written_group_lacks_the_groups_of_one_related_pin(tmp_path):
    written = pin_of(buffer_library(tmp_path, TE_B_ROW), EBUFN, "Z")
    assert timing_of(written) == [("A", "combinational")]


def test_written_group_of_an_unlisted_cell_is_whole():
    assert writer.cell_group(buffer_measurement(), 1e-12, buffer_arcs(), writer.LeftOut({f"{FLOP}/Q": ""})) == \
        writer.cell_group(buffer_measurement(), 1e-12, buffer_arcs())


def test_opensta_reads_a_three_state_output_without_timing(tmp_path, opensta):
    path = buffer_library(tmp_path, Z_ROW)
    output = opensta(tmp_path, path, (EBUFN,))
    assert "Z tristate enable=!TE_B function=A" in output, output
    assert "-> Z" not in output, output


# timing readback with listed groups

def test_listed_groups_absent_pass(tmp_path):
    path = buffer_library(tmp_path, Z_ROW)
    assert readback.compare_timing(path, [buffer_arcs()], [], Z_ROW) == []
    assert readback.compare(path, [buffer_measurement()], []) == []
    path = buffer_library(tmp_path / "te_b", TE_B_ROW)
    assert readback.compare_timing(path, [buffer_arcs()], [], TE_B_ROW) == []


def test_listed_groups_present_fail(tmp_path):
    path = buffer_library(tmp_path)
    assert readback.compare_timing(path, [buffer_arcs()], [], Z_ROW) == [
        f"{EBUFN} A to Z combinational positive_unate: written, but the left-out list leaves out {EBUFN}/Z",
        f"{EBUFN} TE_B to Z three_state_enable negative_unate: written, but the left-out list leaves out {EBUFN}/Z",
        f"{EBUFN} TE_B to Z three_state_disable positive_unate: written, but the left-out list leaves out {EBUFN}/Z"]
    problems = readback.compare_timing(path, [buffer_arcs()], [], TE_B_ROW)
    assert len(problems) == 2 and all(f"leaves out {EBUFN}/Z/TE_B" in problem for problem in problems)


def test_unlisted_groups_absent_fail(tmp_path):
    path = buffer_library(tmp_path, Z_ROW)
    assert readback.compare_timing(path, [buffer_arcs()], []) == [
        f"{EBUFN} A to Z combinational positive_unate: measured but not in the library",
        f"{EBUFN} TE_B to Z three_state_disable positive_unate: measured but not in the library",
        f"{EBUFN} TE_B to Z three_state_enable negative_unate: measured but not in the library"]
    assert readback.compare_timing(path, [buffer_arcs()], [], TE_B_ROW) == [
        f"{EBUFN} A to Z combinational positive_unate: measured but not in the library"]


def test_listed_groups_are_still_measured(tmp_path):
    path = buffer_library(tmp_path, Z_ROW)
    listed = writer.LeftOut({f"{EBUFN}/A": "no groups there"})
    assert readback.compare_timing(buffer_library(tmp_path / "whole"), [buffer_arcs()], [], listed) == [
        f"{EBUFN}/A is on the left-out list but names no measured timing group"]
    assert readback.compare_timing(path, [buffer_arcs()], [EBUFN], listed) == []


# cellgroup, merge and readback from the command line

def files(tmp_path, left_out_text):
    folder = tmp_path / "in"
    folder.mkdir()
    paths = {"left_out": folder / "left-out"}
    paths["left_out"].write_text(left_out_text)
    for name, measurement, arcs in (("buffer", buffer_measurement(), buffer_arcs()),
                                    ("flop", flop_measurement(), flop_arcs())):
        paths[f"{name}_measurement"] = folder / f"{measurement['cell']}.meas.json"
        paths[f"{name}_measurement"].write_text(json.dumps(measurement))
        paths[f"{name}_arcs"] = folder / f"{measurement['cell']}.arcs.json"
        paths[f"{name}_arcs"].write_text(json.dumps(arcs))
    for name in ("proof", "timing_proof", "direct_proof"):
        paths[name] = folder / f"{name}.json"
        paths[name].write_text(json.dumps({"column": "extracted", "written": [EBUFN, FLOP], "left_out": [],
                                           "not_proved": []}))
    return paths


def cellgroups(tmp_path, paths, folder, left_out=True):
    for name in ("buffer", "flop"):
        cell = json.loads(paths[f"{name}_measurement"].read_text())["cell"]
        extra = ["--left-out", str(paths["left_out"]), "--column", "extracted"] if left_out else []
        assert writer.main_cellgroup([str(paths[f"{name}_measurement"]), "--arcs", str(paths[f"{name}_arcs"]),
                                      *extra, "--out", str(tmp_path / folder / f"{cell}.lib")]) == 0
    return sorted((tmp_path / folder).glob("*.lib"))


def test_merge_and_readback_of_a_listed_group_and_cell(tmp_path, capsys):
    paths = files(tmp_path, f"extracted {EBUFN}/Z signoff's arcs check\nextracted {FLOP} another check\n")
    groups = cellgroups(tmp_path, paths, "written")
    merged = tmp_path / "merged.lib"
    arcs = [str(paths["buffer_arcs"]), str(paths["flop_arcs"])]
    assert writer.main_merge([*map(str, groups), "--column", "extracted", "--proof", str(paths["proof"]),
                              "--timing-proof", str(paths["timing_proof"]), "--direct-proof", str(paths["direct_proof"]), "--arcs", *arcs,
                              "--left-out", str(paths["left_out"]), "--out", str(merged)]) == 0
    out = capsys.readouterr().out
    assert f"merge: {FLOP} (extracted) is left out, {paths['left_out']} says: another check" in out
    assert f"merge: the timing groups of {EBUFN}/Z (extracted) are left out" in out
    assert [group.args[0] for group in kit.read_liberty(merged).groups if group.name == "cell"] == [EBUFN]
    assert timing_of(pin_of(merged, EBUFN, "Z")) == []

    whole = cellgroups(tmp_path, paths, "cells", left_out=False)
    command = [str(merged), str(paths["buffer_measurement"]), str(paths["flop_measurement"]), "--groups", *map(str, whole), "--proof",
               str(paths["proof"]), "--timing-proof", str(paths["timing_proof"]), "--direct-proof", str(paths["direct_proof"]), "--arcs", *arcs,
               "--left-out", str(paths["left_out"])]
    assert readback.main(command) == 0
    # the whole groups hold Z's timing, so a library merged from them fails the readback
    assert writer.main_merge([*map(str, whole), "--column", "extracted", "--proof", str(paths["proof"]),
                              "--timing-proof", str(paths["timing_proof"]), "--direct-proof", str(paths["direct_proof"]), "--arcs", *arcs,
                              "--left-out", str(paths["left_out"]), "--out", str(merged)]) == 0
    capsys.readouterr()
    assert readback.main(command) == 1
    assert f"leaves out {EBUFN}/Z" in capsys.readouterr().err


def test_cellgroup_needs_the_list_and_its_column_together(tmp_path, capsys):
    paths = files(tmp_path, f"extracted {EBUFN}/Z reason\n")
    base = [str(paths["buffer_measurement"]), "--arcs", str(paths["buffer_arcs"]), "--out", str(tmp_path / "z.lib")]
    with pytest.raises(SystemExit):
        writer.main_cellgroup([*base, "--left-out", str(paths["left_out"])])
    with pytest.raises(SystemExit):
        writer.main_cellgroup([*base, "--column", "extracted"])
    assert writer.main_cellgroup([*base, "--left-out", str(paths["left_out"]), "--column", "plain"]) == 1
    assert "the measurement is of column extracted, not plain" in capsys.readouterr().err
    assert writer.main_cellgroup([*base, "--left-out", str(tmp_path / "missing"), "--column", "extracted"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "z.lib").exists()


# the direct-run proof's verdicts in merge and readback

def direct_entry(error_pct):
    worst = {"pin": "A", "edge": "rise", "driver": "inv_4", "role": "strong", "status": "proved",
             "error_pct": error_pct, "reason": ""}
    return {"proved": True, "passes": False, "misses": 1, "cases": [worst] * 4, "worst": worst}


def test_merge_leaves_out_a_cell_that_misses_the_direct_proof(tmp_path, capsys):
    paths = files(tmp_path, "")
    paths["direct_proof"].write_text(json.dumps({"column": "extracted", "written": [EBUFN], "left_out": [FLOP],
                                                 "not_proved": [], "cells": {FLOP: direct_entry(6.25)}}))
    groups = cellgroups(tmp_path, paths, "written")
    merged = tmp_path / "merged.lib"
    arcs = [str(paths["buffer_arcs"]), str(paths["flop_arcs"])]
    common = ["--proof", str(paths["proof"]), "--timing-proof", str(paths["timing_proof"]),
              "--direct-proof", str(paths["direct_proof"]), "--arcs", *arcs, "--left-out", str(paths["left_out"])]
    assert writer.main_merge([*map(str, groups), "--column", "extracted", *common, "--out", str(merged)]) == 0
    assert (f"merge: {FLOP} (extracted) is left out, 1 of 4 cases miss the direct-run proof, the worst A rise "
            "with inv_4 at +6.25%") in capsys.readouterr().out
    assert [group.args[0] for group in kit.read_liberty(merged).groups if group.name == "cell"] == [EBUFN]
    whole = cellgroups(tmp_path, paths, "cells", left_out=False)
    readback_command = [str(merged), str(paths["buffer_measurement"]), str(paths["flop_measurement"]), *common,
                        "--groups", *map(str, whole)]
    assert readback.main(readback_command) == 0

    # the readback wants the cell out, so a library that holds it fails
    paths["direct_proof"].write_text(json.dumps({"column": "extracted", "written": [EBUFN, FLOP], "left_out": [],
                                                 "not_proved": [], "cells": {}}))
    assert writer.main_merge([*map(str, groups), "--column", "extracted", *common, "--out", str(merged)]) == 0
    paths["direct_proof"].write_text(json.dumps({"column": "extracted", "written": [EBUFN], "left_out": [FLOP],
                                                 "not_proved": [], "cells": {FLOP: direct_entry(6.25)}}))
    capsys.readouterr()
    assert readback.main(readback_command) == 1
    assert f"{FLOP} is left out" in capsys.readouterr().err


def test_merge_refuses_a_written_cell_that_was_not_proved(tmp_path, capsys):
    paths = files(tmp_path, "")
    paths["direct_proof"].write_text(json.dumps({"column": "extracted", "written": [EBUFN], "left_out": [],
                                                 "not_proved": [FLOP], "cells": {FLOP: {"proved": False}}}))
    groups = cellgroups(tmp_path, paths, "written")
    merged = tmp_path / "merged.lib"
    code = writer.main_merge([*map(str, groups), "--column", "extracted", "--proof", str(paths["proof"]),
                              "--timing-proof", str(paths["timing_proof"]), "--direct-proof", str(paths["direct_proof"]),
                              "--arcs", str(paths["buffer_arcs"]), str(paths["flop_arcs"]),
                              "--left-out", str(paths["left_out"]), "--out", str(merged)])
    assert code == 1 and not merged.exists()
    assert "but the direct-run proof did not run on it" in capsys.readouterr().err


def test_merge_refuses_a_direct_proof_of_another_column(tmp_path, capsys):
    paths = files(tmp_path, "")
    paths["direct_proof"].write_text(json.dumps({"column": "plain", "written": [EBUFN, FLOP], "left_out": [],
                                                 "not_proved": []}))
    groups = cellgroups(tmp_path, paths, "written")
    code = writer.main_merge([*map(str, groups), "--column", "extracted", "--proof", str(paths["proof"]),
                              "--timing-proof", str(paths["timing_proof"]), "--direct-proof", str(paths["direct_proof"]),
                              "--arcs", str(paths["buffer_arcs"]), str(paths["flop_arcs"]),
                              "--left-out", str(paths["left_out"]), "--out", str(tmp_path / "merged.lib")])
    assert code == 1 and "is the proof of column plain" in capsys.readouterr().err


# the readback of every cell group, merged or not

def test_readback_of_the_cell_groups_finds_a_writer_fault_in_a_cell_left_out(tmp_path):
    paths = files(tmp_path, "")
    whole = cellgroups(tmp_path, paths, "cells", left_out=False)
    measurements = [json.loads(paths[f"{name}_measurement"].read_text()) for name in ("buffer", "flop")]
    assert readback.compare_groups(whole, measurements) == []

    # rise and fall swapped in one group, whatever the merged library holds
    flop_group = next(path for path in whole if path.stem == FLOP)
    text = flop_group.read_text()
    swapped = text.replace("rise_capacitance :", "swap_mark :").replace("fall_capacitance :", "rise_capacitance :")
    flop_group.write_text(swapped.replace("swap_mark :", "fall_capacitance :"))
    problems = readback.compare_groups(whole, measurements)
    assert problems and all(problem.startswith(f"{FLOP} ") for problem in problems)
    assert any("rise_capacitance" in problem for problem in problems)


def test_readback_of_the_cell_groups_needs_every_group(tmp_path):
    paths = files(tmp_path, "")
    whole = cellgroups(tmp_path, paths, "cells", left_out=False)
    measurements = [json.loads(paths[f"{name}_measurement"].read_text()) for name in ("buffer", "flop")]
    assert readback.compare_groups(whole[:1], measurements) == [f"no cell group of {whole[1].stem}"]
    stray = tmp_path / "sky130_fd_sc_hd__nokit_1.lib"
    stray.write_text(whole[0].read_text())
    assert f"{stray} has no measurement" in readback.compare_groups([*whole, stray], measurements)


def test_readback_of_a_garbled_cell_group_fails(tmp_path):
    paths = files(tmp_path, "")
    whole = cellgroups(tmp_path, paths, "cells", left_out=False)
    measurements = [json.loads(paths[f"{name}_measurement"].read_text()) for name in ("buffer", "flop")]
    text = whole[0].read_text()
    whole[0].write_text(text.replace("rise_capacitance :", "rise_capacitance : x", 1))
    with pytest.raises(kit.KitError, match="line fits no Liberty form"):
        readback.compare_groups(whole, measurements)
    whole[0].write_text(re.sub(r"rise_capacitance : [0-9.]+;", 'rise_capacitance : "x";', text, count=1))
    with pytest.raises(readback.ReadbackError, match="is not a number"):
        readback.compare_groups(whole, measurements)
