import dataclasses

import pytest

from pincouple.cells import cell
from pincouple.timing.arcs import Arc, State, derive_arcs, differences_from_kit, sensitising_states, timing_sense_of
from pincouple.timing.kittables import kit_arc_senses

TIMED = ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2", "ebufn_4", "sdfrtp_1", "buf_2", "clkbuf_8", "nand2_1")


def arc_keys(arcs):
    return {(arc.related_pin, arc.pin, arc.timing_type) for arc in arcs}


# against the shipped tt library

@pytest.mark.parametrize("name", TIMED)
def test_arcs_match_the_kit(name):
    arcs = derive_arcs(cell(name))
    shipped = kit_arc_senses(name)
    assert arc_keys(arcs) == set(shipped)
    assert len(arcs) == len(arc_keys(arcs))
    for arc in arcs:
        if arc.timing_type == "combinational":
            assert arc.timing_sense == shipped[(arc.related_pin, arc.pin, arc.timing_type)], arc
    assert differences_from_kit(cell(name)) == []


def test_full_adder_carries_from_every_input():
    carries = [arc for arc in derive_arcs(cell("fa_2")) if arc.output == "COUT"]
    assert [(arc.related_pin, arc.timing_sense) for arc in carries] == [
        ("A", "positive_unate"),
        ("B", "positive_unate"),
        ("CIN", "positive_unate"),
    ]


def test_arcs_of_the_three_state_buffer():
    assert derive_arcs(cell("ebufn_4")) == [
        Arc("A", "Z", "positive_unate", "combinational"),
        Arc("TE_B", "Z", "negative_unate", "three_state_enable"),
        Arc("TE_B", "Z", "positive_unate", "three_state_disable"),
    ]


def test_arcs_of_the_flop():
    arcs = derive_arcs(cell("sdfrtp_1"))
    assert [arc for arc in arcs if arc.output] == [
        Arc("CLK", "Q", "non_unate", "rising_edge"),
        Arc("RESET_B", "Q", "positive_unate", "clear"),
    ]
    constraints = {(arc.related_pin, arc.constrained, arc.timing_type) for arc in arcs if arc.output is None}
    assert constraints == {
        *(("CLK", pin, kind) for pin in ("D", "SCD", "SCE") for kind in ("setup_rising", "hold_rising")),
        ("CLK", "RESET_B", "recovery_rising"),
        ("CLK", "RESET_B", "removal_rising"),
        ("CLK", "CLK", "min_pulse_width"),
        ("RESET_B", "RESET_B", "min_pulse_width"),
    }
    assert all(arc.timing_sense is None for arc in arcs if arc.output is None)


def test_inverted_clear_reverses_the_clear_sense():
    flop = cell("sdfrtp_1")
    active_high = dataclasses.replace(flop, ff=dataclasses.replace(flop.ff, clear="RESET_B"))
    assert Arc("RESET_B", "Q", "negative_unate", "clear") in derive_arcs(active_high)


def test_falling_clock_gives_falling_arcs():
    flop = cell("sdfrtp_1")
    falling = dataclasses.replace(flop, ff=dataclasses.replace(flop.ff, clocked_on="!CLK"))
    types = {arc.timing_type for arc in derive_arcs(falling)}
    assert {"falling_edge", "setup_falling", "hold_falling", "recovery_falling", "removal_falling"} <= types
    assert not any("rising" in kind for kind in types)


# sensitising states, counted from each cell's truth table

def test_sensitising_states_of_a2bb2oi_1():
    a2bb2oi = cell("a2bb2oi_1")
    # A1_N only acts with A2_N low and B1 & B2 false
    assert sensitising_states(a2bb2oi, "A1_N", "Y") == [
        State({"A2_N": 0, "B1": 0, "B2": 0}, "rise"),
        State({"A2_N": 0, "B1": 0, "B2": 1}, "rise"),
        State({"A2_N": 0, "B1": 1, "B2": 0}, "rise"),
    ]
    # B1 only acts with B2 high and one of A1_N, A2_N high
    assert sensitising_states(a2bb2oi, "B1", "Y") == [
        State({"A1_N": 0, "A2_N": 1, "B2": 1}, "fall"),
        State({"A1_N": 1, "A2_N": 0, "B2": 1}, "fall"),
        State({"A1_N": 1, "A2_N": 1, "B2": 1}, "fall"),
    ]
    for pin in a2bb2oi.inputs:
        assert len(sensitising_states(a2bb2oi, pin, "Y")) == 3


def test_sensitising_states_of_mux4_2():
    mux = cell("mux4_2")
    # a data input acts in the one select state that picks it, with the other three data inputs free
    for index in range(4):
        states = sensitising_states(mux, f"A{index}", "X")
        assert len(states) == 8
        assert {(state.side["S0"], state.side["S1"]) for state in states} == {(index & 1, index >> 1)}
        assert {state.edge for state in states} == {"rise"}
    # S0 acts when the two inputs it chooses between differ: 2 of 4 pairs, times 4 for the other pair, for each S1
    states = sensitising_states(mux, "S0", "X")
    assert len(states) == 16
    assert sum(state.edge == "rise" for state in states) == 8
    assert State({"A0": 0, "A1": 1, "A2": 0, "A3": 0, "S1": 0}, "rise") in states
    assert State({"A0": 0, "A1": 0, "A2": 1, "A3": 0, "S1": 1}, "fall") in states
    assert len(sensitising_states(mux, "S1", "X")) == 16


def test_sensitising_states_of_fa_2():
    fa = cell("fa_2")
    # a carry input acts only when the other two differ
    assert sensitising_states(fa, "A", "COUT") == [
        State({"B": 0, "CIN": 1}, "rise"),
        State({"B": 1, "CIN": 0}, "rise"),
    ]
    assert sensitising_states(fa, "CIN", "COUT") == [
        State({"A": 0, "B": 1}, "rise"),
        State({"A": 1, "B": 0}, "rise"),
    ]
    # every input always flips SUM, rising when the other two agree
    assert sensitising_states(fa, "B", "SUM") == [
        State({"A": 0, "CIN": 0}, "rise"),
        State({"A": 0, "CIN": 1}, "fall"),
        State({"A": 1, "CIN": 0}, "fall"),
        State({"A": 1, "CIN": 1}, "rise"),
    ]
    assert timing_sense_of(fa, "B", "SUM") == "non_unate"


def test_three_state_output_does_not_flip_while_off():
    ebufn = cell("ebufn_4")
    assert sensitising_states(ebufn, "A", "Z") == [State({"TE_B": 0}, "rise")]
    assert sensitising_states(ebufn, "TE_B", "Z") == []


def test_flop_output_follows_no_input_directly():
    flop = cell("sdfrtp_1")
    for pin in flop.inputs:
        assert sensitising_states(flop, pin, "Q") == []
        with pytest.raises(ValueError, match="does not depend on"):
            timing_sense_of(flop, pin, "Q")


@pytest.mark.parametrize("pin, output", [("Y", "Y"), ("A", "A"), ("A", "Q"), ("VPWR", "Y")])
def test_sensitising_states_need_an_input_and_an_output(pin, output):
    with pytest.raises(ValueError, match="is not an"):
        sensitising_states(cell("clkinv_8"), pin, output)


# wrong descriptions

def test_swapped_function_fails_against_the_kit():
    swapped = dataclasses.replace(cell("clkinv_8"), functions={"Y": "A"})
    assert timing_sense_of(swapped, "A", "Y") == "positive_unate"
    assert kit_arc_senses("clkinv_8")[("A", "Y", "combinational")] == "negative_unate"
    assert differences_from_kit(swapped) == [
        "A to Y combinational: negative_unate in the kit, positive_unate from the description"
    ]


def test_carry_without_a_and_b_fails_against_the_kit():
    bare = dataclasses.replace(cell("fa_2"), functions={"COUT": "CIN", "SUM": "A ^ B ^ CIN"})
    assert differences_from_kit(bare) == [
        "A to COUT combinational is in the kit only",
        "B to COUT combinational is in the kit only",
    ]


@pytest.mark.parametrize(
    "functions, message",
    [
        ({"COUT": "(A & B) | (A & CIN) | (B & CIN)"}, "every output needs one function"),
        ({"COUT": "(A & B) | (A & CIN) | (B & CIN", "SUM": "A ^ B ^ CIN"}, "garbled"),
        ({"COUT": "(A & B) | (A & C)", "SUM": "A ^ B ^ CIN"}, "unknown pin C"),
    ],
)
def test_missing_or_garbled_function_fails(functions, message):
    with pytest.raises(ValueError, match=message):
        derive_arcs(dataclasses.replace(cell("fa_2"), functions=functions))


@pytest.mark.parametrize("change, message", [("del", "no function for SUM"), ("A ^ (B", "garbled")])
def test_function_spoilt_after_description_fails(change, message):
    spoilt = dataclasses.replace(cell("fa_2"), functions=dict(cell("fa_2").functions))
    if change == "del":
        del spoilt.functions["SUM"]
    else:
        spoilt.functions["SUM"] = change
    with pytest.raises(ValueError, match=message):
        derive_arcs(spoilt)
