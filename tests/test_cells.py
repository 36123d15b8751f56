import dataclasses
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.cells import (
    CELLS,
    FlipFlop,
    VerilogCheckError,
    cell,
    check_verilog,
    clock_of,
    compare_flop_printout,
    compare_printout,
    evaluate,
    edge_levels,
    loading_vector,
    measured_states,
    outputs_for,
    side_states,
)

CASES = Path(__file__).parent / "cases" / "cells"
PRINTOUTS = Path(__file__).parent / "cases" / "timing" / "printouts"

# The flop is checked over loaded states and clock edges instead of input vectors alone.
COMBINATIONAL = sorted(name for name, entry in CELLS.items() if entry.ff is None)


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

def test_described_cells():
    assert sorted(CELLS) == [
        "sky130_fd_sc_hd__a2bb2oi_1",
        "sky130_fd_sc_hd__and2_1",
        "sky130_fd_sc_hd__buf_1",
        "sky130_fd_sc_hd__buf_2",
        "sky130_fd_sc_hd__buf_4",
        "sky130_fd_sc_hd__buf_8",
        "sky130_fd_sc_hd__clkbuf_4",
        "sky130_fd_sc_hd__clkbuf_8",
        "sky130_fd_sc_hd__clkinv_8",
        "sky130_fd_sc_hd__ebufn_4",
        "sky130_fd_sc_hd__fa_2",
        "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__inv_16",
        "sky130_fd_sc_hd__inv_2",
        "sky130_fd_sc_hd__inv_4",
        "sky130_fd_sc_hd__inv_8",
        "sky130_fd_sc_hd__mux4_2",
        "sky130_fd_sc_hd__nand2_1",
        "sky130_fd_sc_hd__nor2_1",
        "sky130_fd_sc_hd__sdfrtp_1",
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


def test_pin_classes_of_the_new_cells():
    assert cell("mux4_2").pin_class == {"A0": "data", "A1": "data", "A2": "data", "A3": "data", "S0": "select", "S1": "select"}
    assert cell("fa_2").pin_class == {"A": "data", "B": "data", "CIN": "carry"}
    assert cell("ebufn_4").pin_class == {"A": "data", "TE_B": "enable", "Z": "three-state output"}
    assert cell("sdfrtp_1").pin_class == {"CLK": "clock", "D": "data", "RESET_B": "reset", "SCD": "scan", "SCE": "scan"}


def test_flop_and_three_state_descriptions():
    assert cell("ebufn_4").three_state == {"Z": "TE_B"}
    assert cell("ebufn_4").ff is None
    flop = cell("sdfrtp_1").ff
    assert (flop.state, flop.inverted_state, flop.clocked_on, flop.clear) == ("IQ", "IQ_N", "CLK", "!RESET_B")
    assert cell("sdfrtp_1").functions == {"Q": "IQ"}
    assert clock_of(cell("sdfrtp_1")) == ("CLK", "rise")
    for name in ("clkinv_8", "a2bb2oi_1", "inv_1", "inv_4", "mux4_2", "fa_2"):
        assert cell(name).three_state == {} and cell(name).ff is None


@pytest.mark.parametrize(
    "name, change, message",
    [
        ("ebufn_4", {"three_state": {}}, "three-state output"),
        ("ebufn_4", {"three_state": {"TE_B": "A"}}, "not an output"),
        ("ebufn_4", {"pin_class": {"A": "data", "TE_B": "enable"}}, "every input and three-state output"),
        ("ebufn_4", {"pin_class": {"A": "three-state output", "TE_B": "enable", "Z": "three-state output"}}, "three-state output"),
        ("ebufn_4", {"three_state": {"Z": "OE"}}, "three_state of Z: unknown pin OE"),
        ("fa_2", {"functions": {"COUT": "(A & B) | (A & CIN) | (B & CIN)"}}, "every output needs one function"),
        ("fa_2", {"functions": {"COUT": "(A & B) | (A & CIN", "SUM": "A ^ B ^ CIN"}}, "function of COUT: garbled"),
        ("mux4_2", {"functions": {"X": "IQ"}}, "function of X: unknown pin IQ"),
        ("sdfrtp_1", {"ff": FlipFlop("IQ", "IQ_N", "CLK", "(D & !SCE) | (SCD & SCE)", "!RESET")}, "ff clear: unknown pin RESET"),
        ("sdfrtp_1", {"ff": FlipFlop("IQ", "IQ_N", "CLK", "(D & !SCE) | (SCD & SCE", "!RESET_B")}, "ff next_state: garbled"),
        ("sdfrtp_1", {"ff": FlipFlop("Q", "IQ_N", "CLK", "D", "!RESET_B")}, "not ports"),
        ("sdfrtp_1", {"ff": None}, "function of Q: unknown pin IQ"),
    ],
)
def test_inconsistent_new_description_fails(name, change, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(cell(name), **change)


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


def test_outputs_for_fa_2():
    fa = cell("fa_2")
    for bits in range(8):
        values = {"A": bits >> 2 & 1, "B": bits >> 1 & 1, "CIN": bits & 1}
        total = sum(values.values())
        assert outputs_for(fa, values) == {"COUT": total >> 1, "SUM": total & 1}


def test_outputs_for_mux4_2_selects_one_data_input():
    mux = cell("mux4_2")
    for select in range(4):
        data = {f"A{index}": int(index == select) for index in range(4)}
        assert outputs_for(mux, {**data, "S0": select & 1, "S1": select >> 1}) == {"X": 1}
        assert outputs_for(mux, {**{pin: 1 - value for pin, value in data.items()}, "S0": select & 1, "S1": select >> 1}) == {"X": 0}


def test_ebufn_4_output_is_off_while_te_b_is_high():
    ebufn = cell("ebufn_4")
    assert outputs_for(ebufn, {"A": 1, "TE_B": 0}) == {"Z": 1}
    assert outputs_for(ebufn, {"A": 0, "TE_B": 0}) == {"Z": 0}
    assert outputs_for(ebufn, {"A": 1, "TE_B": 1}) == {"Z": None}
    assert outputs_for(ebufn, {"A": 0, "TE_B": 1}) == {"Z": None}


def test_sdfrtp_1_output_follows_the_state():
    flop = cell("sdfrtp_1")
    inputs = {"CLK": 0, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}
    assert outputs_for(flop, {**inputs, "IQ": 1}) == {"Q": 1}
    assert outputs_for(flop, {**inputs, "IQ": 0}) == {"Q": 0}
    with pytest.raises(ValueError, match="exactly CLK, D, RESET_B, SCD, SCE, IQ"):
        outputs_for(flop, inputs)
    with pytest.raises(ValueError, match="not 0 or 1"):
        outputs_for(flop, {**inputs, "IQ": 2})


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

@pytest.mark.parametrize("name", COMBINATIONAL)
def test_function_matches_kit_verilog(name, tmp_path):
    assert check_verilog(CELLS[name], tmp_path) == 2 ** len(CELLS[name].inputs)


def test_wrong_three_state_fails_against_kit_verilog(tmp_path):
    wrong = dataclasses.replace(cell("ebufn_4"), three_state={"Z": "!TE_B"})
    with pytest.raises(VerilogCheckError, match="in Verilog"):
        check_verilog(wrong, tmp_path)


def test_flop_matches_kit_verilog(tmp_path):
    # two loaded states times 16 vectors of D, RESET_B, SCD and SCE
    assert check_verilog(cell("sdfrtp_1"), tmp_path) == 32


def test_flop_loads_its_states_through_the_data_inputs():
    flop = cell("sdfrtp_1")
    assert loading_vector(flop, 0) == "0100"
    assert loading_vector(flop, 1) == "0111"


@pytest.mark.parametrize(
    "flop",
    [
        FlipFlop("IQ", "IQ_N", "CLK", "(D & SCE) | (SCD & !SCE)", "!RESET_B"),
        FlipFlop("IQ", "IQ_N", "CLK", "(D & !SCE) | (SCD & SCE)", None),
        FlipFlop("IQ", "IQ_N", "!CLK", "(D & !SCE) | (SCD & SCE)", "!RESET_B"),
        FlipFlop("IQ", "IQ_N", "CLK", "(D & !SCE) | (SCD & SCE)", "RESET_B"),
    ],
    ids=["scan_mux_swapped", "no_clear", "falling_clock", "clear_high"],
)
def test_wrong_flop_fails_against_kit_verilog(flop, tmp_path):
    wrong = dataclasses.replace(cell("sdfrtp_1"), ff=flop)
    with pytest.raises(VerilogCheckError, match="from our ff description"):
        check_verilog(wrong, tmp_path)


def test_flop_with_inverted_output_fails_against_kit_verilog(tmp_path):
    wrong = dataclasses.replace(cell("sdfrtp_1"), functions={"Q": "IQ_N"})
    with pytest.raises(VerilogCheckError, match="from our ff description"):
        check_verilog(wrong, tmp_path)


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


def test_printout_with_the_driver_off_reads():
    assert compare_printout(cell("ebufn_4"), (PRINTOUTS / "ebufn_4_good.txt").read_text()) == 4


@pytest.mark.parametrize(
    "case, message",
    [
        ("ebufn_4_z_driven.txt", r"line 1: .* gives \{'Z': 'z'\} in Verilog, \{'Z': 0\}"),
        ("ebufn_4_driven_off.txt", r"line 2: .* gives \{'Z': 0\} in Verilog, \{'Z': 'z'\}"),
        ("ebufn_4_x.txt", "line 4: x or z"),
        ("ebufn_4_z_input.txt", "line 3: x or z"),
    ],
)
def test_bad_three_state_printout_fails(case, message):
    with pytest.raises(VerilogCheckError, match=message):
        compare_printout(cell("ebufn_4"), (PRINTOUTS / case).read_text())


@pytest.mark.parametrize(
    "case, message",
    [
        ("sdfrtp_1_short.txt", "8 lines printed, 128 expected"),
        ("sdfrtp_1_z.txt", "line 3: x or z"),
        ("sdfrtp_1_phase.txt", "line 2: cannot parse"),
        ("sdfrtp_1_twice.txt", "line 3: state 0 vector 0000 held is printed twice"),
        ("sdfrtp_1_wrong.txt", "line 7: state 1, .* clocked: .* from our ff description"),
        ("sdfrtp_1_no_end.txt", "no end marker"),
    ],
)
def test_bad_flop_printout_fails(case, message):
    with pytest.raises(VerilogCheckError, match=message):
        compare_flop_printout(cell("sdfrtp_1"), (PRINTOUTS / case).read_text())


def test_verilog_check_without_tools_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VerilogCheckError, match="iverilog is not on PATH"):
        check_verilog(cell("inv_1"), tmp_path)


def test_verilog_check_time_out_fails(tmp_path):
    with pytest.raises(VerilogCheckError, match="timed out"):
        check_verilog(cell("inv_1"), tmp_path, timeout=1e-4)


# states measured for pin capacitance (design review R5)

@pytest.mark.parametrize("pin", ["CLK", "D", "SCD", "SCE"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flop_states_never_hold_a_one_under_reset(pin, edge):
    kept, left_out = measured_states(cell("sdfrtp_1"), pin, edge)
    # 16 levels of the other inputs times two stored states, less the 8 with RESET_B low and IQ high
    assert (len(kept), len(left_out)) == (24, 8)
    assert not any(state["RESET_B"] == 0 and state["IQ"] == 1 for state in kept)
    assert all(entry["state"]["RESET_B"] == 0 and entry["state"]["IQ"] == 1 for entry in left_out)
    assert all("cannot be 1" in entry["reason"] for entry in left_out)


def test_reset_pin_states_follow_its_level_before_the_edge():
    rising, dropped = measured_states(cell("sdfrtp_1"), "RESET_B", "rise")
    assert (len(rising), len(dropped)) == (16, 16)
    assert all(state["IQ"] == 0 for state in rising)
    falling, none = measured_states(cell("sdfrtp_1"), "RESET_B", "fall")
    assert (len(falling), none) == (32, [])


def test_combinational_states_are_the_side_states():
    kept, left_out = measured_states(cell("a2bb2oi_1"), "B2", "rise")
    assert kept == side_states(cell("a2bb2oi_1"), "B2") and left_out == []


def test_three_state_output_is_measured_with_its_driver_off():
    kept, left_out = measured_states(cell("ebufn_4"), "Z", "fall")
    assert kept == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    assert [entry["state"] for entry in left_out] == [{"A": 0, "TE_B": 0}, {"A": 1, "TE_B": 0}]


def test_clock_edge_moves_the_flop_only_when_the_data_differs():
    flop = cell("sdfrtp_1")
    side = {"D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}
    assert edge_levels(flop, "CLK", "rise", {**side, "IQ": 0}) == ({"Q": 0}, {"Q": 1})
    assert edge_levels(flop, "CLK", "rise", {**side, "IQ": 1}) == ({"Q": 1}, {"Q": 1})
    assert edge_levels(flop, "CLK", "fall", {**side, "IQ": 0}) == ({"Q": 0}, {"Q": 0})
    # scan enable picks SCD
    assert edge_levels(flop, "CLK", "rise", {**side, "SCE": 1, "IQ": 1}) == ({"Q": 1}, {"Q": 0})
    # asserting the clear moves Q, releasing it does not
    assert edge_levels(flop, "RESET_B", "fall", {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "IQ": 1}) == ({"Q": 1}, {"Q": 0})
    assert edge_levels(flop, "RESET_B", "rise", {"CLK": 1, "D": 1, "SCD": 0, "SCE": 0, "IQ": 0}) == ({"Q": 0}, {"Q": 0})


def test_enable_edge_drives_the_three_state_output():
    ebufn = cell("ebufn_4")
    assert edge_levels(ebufn, "TE_B", "fall", {"A": 1}) == ({"Z": None}, {"Z": 1})
    assert edge_levels(ebufn, "TE_B", "rise", {"A": 0}) == ({"Z": 0}, {"Z": None})
    assert edge_levels(ebufn, "Z", "rise", {"A": 0, "TE_B": 1}) == ({"Z": None}, {"Z": None})
