import re
import shutil
from pathlib import Path

import pytest

from pincouple import sample

CASES = Path(__file__).parent / "cases" / "sample"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
A2BB2OI = "sky130_fd_sc_hd__a2bb2oi_1"


def measurement(cell, column, states):
    return {"cell": cell, "column": column, "written_states": states}


def inverter(column="extracted"):
    return measurement(INVERTER, column, {"A/rise": {}, "A/fall": {}})


def a2bb2oi(column="extracted", b1_fall=None):
    states = {}
    for pin, others in (("A1_N", ("A2_N", "B1", "B2")), ("A2_N", ("A1_N", "B1", "B2")),
                        ("B1", ("A1_N", "A2_N", "B2")), ("B2", ("A1_N", "A2_N", "B1"))):
        for edge in ("rise", "fall"):
            states[f"{pin}/{edge}"] = {other: 0 for other in others}
    states["B1/fall"] = b1_fall or {"A1_N": 0, "A2_N": 1, "B2": 0}
    return measurement(A2BB2OI, column, states)


def test_read_the_sample():
    found = sample.read_sample(CASES / "good.txt")
    assert found.cells == [INVERTER, A2BB2OI]
    assert found.states[("extracted", A2BB2OI, "B1", "fall")] == {"A1_N": 0, "A2_N": 1, "B2": 0}
    assert found.states[("plain", INVERTER, "A", "rise")] == {}
    assert len(found.states) == 4


def write_case(tmp_path, text):
    path = tmp_path / "sample.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("", "lists no cell"),
    ("cell clkinv_8\ncell clkinv_8\n", "listed twice"),
    ("cell nokit_1\n", "no cell description"),
    ("cell clkinv_8\nstate extracted clkinv_8 A rise\n", "cannot read"),
    ("cell clkinv_8\nstate nokit clkinv_8 A rise none\n", "column 'nokit'"),
    ("cell clkinv_8\nstate extracted clkinv_8 A up none\n", "edge 'up'"),
    ("cell clkinv_8\nstate extracted clkinv_8 Y rise none\n", "Y is not a measured pin"),
    ("cell a2bb2oi_1\nstate extracted a2bb2oi_1 B1 fall A1_N=0 A2_N=1\n", "needs"),
    ("cell a2bb2oi_1\nstate extracted a2bb2oi_1 B1 fall A1_N=0 A2_N=2 B2=0\n", "not NAME=0"),
    ("cell a2bb2oi_1\nstate extracted a2bb2oi_1 B1 fall A1_N=0 A1_N=1 B2=0\n", "set twice"),
    ("cell clkinv_8\nstate extracted clkinv_8 A rise none\nstate extracted clkinv_8 A rise none\n", "listed twice"),
    ("cell clkinv_8\nstate extracted a2bb2oi_1 B1 fall A1_N=0 A2_N=1 B2=0\n", "not sampled"),
    ("cell clkinv_8\nsome words\n", "cannot read"),
])
def test_garbled_sample_fails(text, message, tmp_path):
    with pytest.raises((sample.SampleError, KeyError), match=message):
        sample.read_sample(write_case(tmp_path, text))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(sample.SampleError, match="missing"):
        sample.read_sample(tmp_path / "nothing.txt")


@pytest.mark.parametrize("name, message", [
    ("absent.json", "cannot read {path}: "),
    ("garbled.json", "{path} is not JSON: "),
    ("list.json", "{path} holds no measurement"),
])
def test_bad_measurement_file_fails_with_its_name(name, message):
    path = CASES / name
    with pytest.raises(sample.SampleError, match=re.escape(message.format(path=path))):
        sample.read_measurements([path])


def full_sample():
    text = sample.render(["clkinv_8", "a2bb2oi_1"], [inverter(), inverter("plain"), a2bb2oi(), a2bb2oi("plain")], "test")
    return text


def test_written_sample_reads_back_and_checks_clean(tmp_path):
    path = write_case(tmp_path, full_sample())
    found = sample.read_sample(path)
    assert found.cells == [INVERTER, A2BB2OI]
    assert len(found.states) == 2 * (2 + 8)
    assert sample.check(found, [inverter(), inverter("plain"), a2bb2oi(), a2bb2oi("plain")]) == []


def test_a_changed_state_fails_in_either_column():
    found = sample.Sample()
    found.cells = [INVERTER, A2BB2OI]
    for column in ("extracted", "plain"):
        for entry in (inverter(column), a2bb2oi(column)):
            for key, state in entry["written_states"].items():
                pin, edge = key.split("/")
                found.states[(column, entry["cell"], pin, edge)] = state
    moved = {"A1_N": 1, "A2_N": 1, "B2": 0}
    for column in ("extracted", "plain"):
        problems = sample.check(found, [inverter("extracted"), a2bb2oi(column, b1_fall=moved)])
        assert problems == [f"{column} a2bb2oi_1 B1 fall: make lib chose [A1_N=1 A2_N=1 B2=0], the sample signs off "
                            "[A1_N=0 A2_N=1 B2=0]"]


def test_unlisted_and_unchosen_states_fail():
    found = sample.read_sample(CASES / "good.txt")
    problems = sample.check(found, [inverter("plain")])
    assert problems == ["plain clkinv_8 A fall: the sample lists no state, make lib chose [none]"]
    problems = sample.check(found, [measurement(INVERTER, "extracted", {"A/rise": {}})])
    assert problems == ["extracted clkinv_8 A fall: the measurement chose no written state"]


def test_cells_outside_the_sample_are_not_checked():
    found = sample.read_sample(CASES / "good.txt")
    found.cells = [A2BB2OI]
    assert sample.check(found, [inverter("plain")]) == []


def test_writing_needs_every_column_of_every_cell():
    with pytest.raises(sample.SampleError, match="no measurement of plain clkinv_8"):
        sample.render(["clkinv_8"], [inverter()], "test")
    with pytest.raises(sample.SampleError, match="two measurements"):
        sample.render(["clkinv_8"], [inverter(), inverter(), inverter("plain")], "test")


def test_command_line(tmp_path, capsys):
    paths = []
    for index, entry in enumerate([inverter(), inverter("plain")]):
        paths.append(tmp_path / f"m{index}.json")
        paths[-1].write_text(__import__("json").dumps(entry))
    out = tmp_path / "sample.txt"
    assert sample.main(["write", "--out", str(out), "--cells", "clkinv_8", *map(str, paths)]) == 0
    assert sample.main(["cells", "--sample", str(out)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "clkinv_8"
    assert sample.main(["check", "--sample", str(out), *map(str, paths)]) == 0
    changed = out.read_text().replace("state plain clkinv_8 A fall none\n", "")
    out.write_text(changed)
    assert sample.main(["check", "--sample", str(out), *map(str, paths)]) == 1
    assert "1 written states differ" in capsys.readouterr().err
    assert sample.main(["check", "--sample", str(out), str(tmp_path / "nothing.json")]) == 1
    (tmp_path / "garbled.json").write_text("{not json")
    assert sample.main(["check", "--sample", str(out), str(tmp_path / "garbled.json")]) == 1


def test_three_state_output_and_flop_states_are_read(tmp_path):
    text = ("cell ebufn_4\ncell sdfrtp_1\nstate extracted ebufn_4 Z rise A=0 TE_B=1\n"
            "state plain sdfrtp_1 D fall CLK=0 IQ=0 RESET_B=1 SCD=0 SCE=0\n")
    path = tmp_path / "sample"
    path.write_text(text)
    found = sample.read_sample(path)
    assert found.states[("extracted", "sky130_fd_sc_hd__ebufn_4", "Z", "rise")] == {"A": 0, "TE_B": 1}
    path.write_text(text.replace(" IQ=0", ""))
    with pytest.raises(sample.SampleError, match=r"needs \['CLK', 'IQ', 'RESET_B', 'SCD', 'SCE'\]"):
        sample.read_sample(path)
