import dataclasses
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.cells import (
    CELLS,
    VerilogCheckError,
    cell,
    check_verilog,
    compare_printout,
    evaluate,
    outputs_for,
    side_states,
)

CASES = Path(__file__).parent / "cases" / "cells"


# expressions

@pytest.mark.parametrize(
    "expression, values, expected",
    [
        ("a|b&c", {"a": 0, "b": 1, "c": 0}, 0),
        ("a|b&c", {"a": 0, "b": 1, "c": 1}, 1),
        ("a|b&c", {"a": 1, "b": 0, "c": 0}, 1),
        ("b&c|a", {"a": 1, "b": 0, "c": 0}, 1),
        ("!a&b", {"a": 0, "b": 1}, 1),
        ("!a&b", {"a": 1, "b": 1}, 0),
        ("!(a&b)", {"a": 0, "b": 1}, 1),
        ("a^b", {"a": 1, "b": 0}, 1),
        ("a^b", {"a": 0, "b": 1}, 1),
        ("a^b", {"a": 1, "b": 1}, 0),
        ("a^b&c", {"a": 1, "b": 0, "c": 0}, 0),
        ("c&a^b", {"a": 1, "b": 0, "c": 0}, 0),
        ("a' b", {"a": 0, "b": 1}, 1),
        ("a' b", {"a": 1, "b": 1}, 0),
        ("b a'", {"a": 0, "b": 1}, 1),
        ("(a+b)*!c", {"a": 0, "b": 1, "c": 0}, 1),
        ("(a+b)*!c", {"a": 0, "b": 1, "c": 1}, 0),
        ("(a | b)'", {"a": 0, "b": 0}, 1),
        ("!!a", {"a": 1}, 1),
        ("1", {}, 1),
        ("0 | a", {"a": 0}, 0),
    ],
)
def test_evaluate(expression, values, expected):
    assert evaluate(expression, values) == expected


@pytest.mark.parametrize(
    "expression, message",
    [
        ("(a&b", "unbalanced parenthesis"),
        ("a&b)", "unexpected"),
        ("", "empty"),
        ("   ", "empty"),
        ("a&", "ends early"),
        ("a & q", "unknown pin q"),
        ("a # b", "garbled"),
        ("a 10", "garbled"),
        ("a | | b", "unexpected"),
    ],
)
def test_evaluate_garbled(expression, message):
    with pytest.raises(ValueError, match=message):
        evaluate(expression, {"a": 1, "b": 0})


def test_evaluate_rejects_values_other_than_bits():
    with pytest.raises(ValueError, match="not 0 or 1"):
        evaluate("a", {"a": 2})


# descriptions

def test_four_cells():
    assert sorted(CELLS) == [
        "sky130_fd_sc_hd__a2bb2oi_1",
        "sky130_fd_sc_hd__clkinv_8",
        "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__inv_4",
    ]


def test_cell_by_short_or_full_name():
    assert cell("a2bb2oi_1") is cell("sky130_fd_sc_hd__a2bb2oi_1")
    with pytest.raises(KeyError, match="nokit_1"):
        cell("nokit_1")


def cdl_ports(name: str) -> tuple[str, ...]:
    lines = kit.cdl_file().read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return tuple(ports)
    raise AssertionError(f"{name} is not in the CDL")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_follow_the_cdl(name):
    assert CELLS[name].ports == cdl_ports(name)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_supplies_sit_on_their_rails(name):
    assert CELLS[name].power == {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


@pytest.mark.parametrize(
    "change, message",
    [
        ({"pin_class": {"A": "strobe"}}, "pin classes"),
        ({"functions": {"Y": "!A", "Q": "A"}}, "every output needs one function"),
        ({"power": {"VGND": "VGND", "VNB": "VGND", "VPB": "VDD", "VPWR": "VPWR"}}, "VPWR or VGND"),
        ({"ports": ("A", "VGND", "VNB", "VPB", "Y")}, "cover the ports"),
        ({"inputs": ()}, "cover the ports"),
    ],
)
def test_inconsistent_description_fails(change, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(cell("inv_1"), **change)


def test_outputs_for_a2bb2oi_1():
    a2bb2oi = cell("a2bb2oi_1")
    assert outputs_for(a2bb2oi, {"A1_N": 0, "A2_N": 0, "B1": 0, "B2": 0}) == {"Y": 0}
    assert outputs_for(a2bb2oi, {"A1_N": 1, "A2_N": 0, "B1": 0, "B2": 1}) == {"Y": 1}
    assert outputs_for(a2bb2oi, {"A1_N": 0, "A2_N": 1, "B1": 1, "B2": 0}) == {"Y": 1}
    assert outputs_for(a2bb2oi, {"A1_N": 1, "A2_N": 1, "B1": 1, "B2": 1}) == {"Y": 0}


def test_outputs_for_needs_exactly_the_inputs():
    with pytest.raises(ValueError, match="exactly A"):
        outputs_for(cell("inv_1"), {})
    with pytest.raises(ValueError, match="exactly A"):
        outputs_for(cell("inv_1"), {"A": 1, "B": 0})


# side states

def test_side_states_of_a2bb2oi_1():
    states = side_states(cell("a2bb2oi_1"), "A1_N")
    assert len(states) == 8
    assert all(set(state) == {"A2_N", "B1", "B2"} for state in states)
    assert states[0] == {"A2_N": 0, "B1": 0, "B2": 0}
    assert states[1] == {"A2_N": 0, "B1": 0, "B2": 1}
    assert states[4] == {"A2_N": 1, "B1": 0, "B2": 0}
    assert states[7] == {"A2_N": 1, "B1": 1, "B2": 1}
    assert len({tuple(state.items()) for state in states}) == 8


def test_side_states_of_last_input():
    states = side_states(cell("a2bb2oi_1"), "B2")
    assert [list(state) for state in states] == [["A1_N", "A2_N", "B1"]] * 8
    assert states[1] == {"A1_N": 0, "A2_N": 0, "B1": 1}


def test_side_states_of_inverter_is_one_empty_state():
    assert side_states(cell("inv_1"), "A") == [{}]


@pytest.mark.parametrize("pin", ["Y", "VPWR", "C1"])
def test_side_states_of_non_input_fails(pin):
    with pytest.raises(ValueError, match=pin):
        side_states(cell("a2bb2oi_1"), pin)


# functions against the kit's Verilog models

@pytest.mark.parametrize("name", sorted(CELLS))
def test_function_matches_kit_verilog(name, tmp_path):
    assert check_verilog(CELLS[name], tmp_path) == 2 ** len(CELLS[name].inputs)


def test_verilog_check_of_unknown_cell_fails(tmp_path):
    unknown = dataclasses.replace(cell("inv_1"), name="sky130_fd_sc_hd__nokit_1")
    with pytest.raises(VerilogCheckError, match="iverilog failed"):
        check_verilog(unknown, tmp_path)


def test_verilog_check_of_wrong_function_fails(tmp_path):
    wrong = dataclasses.replace(cell("a2bb2oi_1"), functions={"Y": "!((A1_N & A2_N) | (B1 & B2))"})
    with pytest.raises(VerilogCheckError, match="in Verilog"):
        check_verilog(wrong, tmp_path)


def test_printout_of_our_own_reads():
    assert compare_printout(cell("inv_1"), (CASES / "inv_1_good.txt").read_text()) == 2


@pytest.mark.parametrize(
    "case, message",
    [
        ("inv_1_short.txt", "1 vectors printed, 2 expected"),
        ("inv_1_x.txt", "line 1: x or z"),
        ("inv_1_z.txt", "line 2: x or z"),
        ("inv_1_wrong.txt", "line 2: .* in Verilog"),
        ("inv_1_garbled.txt", "line 2: cannot parse"),
        ("inv_1_no_end.txt", "no end marker"),
        ("inv_1_twice.txt", "line 2: vector 0 is printed twice"),
        ("inv_1_after_end.txt", "line 4: output after the end marker"),
    ],
)
def test_bad_printout_fails(case, message):
    with pytest.raises(VerilogCheckError, match=message):
        compare_printout(cell("inv_1"), (CASES / case).read_text())


def test_empty_printout_fails():
    with pytest.raises(VerilogCheckError, match="no end marker"):
        compare_printout(cell("inv_1"), "")


def test_verilog_check_without_tools_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VerilogCheckError, match="iverilog is not on PATH"):
        check_verilog(cell("inv_1"), tmp_path)


def test_verilog_check_time_out_fails(tmp_path):
    with pytest.raises(VerilogCheckError, match="timed out"):
        check_verilog(cell("inv_1"), tmp_path, timeout=1e-4)
