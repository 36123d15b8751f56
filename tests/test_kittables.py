from pathlib import Path

import pytest

from pincouple.kit import KitError
from pincouple.timing.kittables import kit_arc_senses, kit_axes, kit_timing

CASE = Path(__file__).parent / "cases" / "timing" / "cells.lib"
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
DELAY_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def assert_seven_by_seven(table):
    assert table.template == "del_1_7_7"
    assert len(table.index_1) == len(table.index_2) == 7
    assert [len(row) for row in table.values] == [7] * 7
    assert list(table.index_2) == sorted(table.index_2)


# shipped tt library

def test_clkinv_8_timing():
    groups = kit_timing("clkinv_8")
    assert [(group.pin, group.related_pin, group.timing_type, group.timing_sense, group.when) for group in groups] == [
        ("Y", "A", "combinational", "negative_unate", None)
    ]
    assert set(groups[0].tables) == DELAY_TABLES
    for table in groups[0].tables.values():
        assert_seven_by_seven(table)
        assert table.index_1 == pytest.approx(SLEWS_NS, rel=1e-5)
        assert table.index_2[0] == pytest.approx(0.0005)
        assert table.index_2[-1] == pytest.approx(1.38154)


def test_a2bb2oi_1_timing():
    groups = kit_timing("sky130_fd_sc_hd__a2bb2oi_1")
    assert [(group.related_pin, group.timing_sense) for group in groups] == [
        ("A1_N", "positive_unate"),
        ("A2_N", "positive_unate"),
        ("B1", "negative_unate"),
        ("B2", "negative_unate"),
    ]
    for group in groups:
        assert (group.pin, group.timing_type) == ("Y", "combinational")
        assert set(group.tables) == DELAY_TABLES
        for table in group.tables.values():
            assert_seven_by_seven(table)
            assert table.index_2[0] == pytest.approx(0.0005)
            assert table.index_2[-1] == pytest.approx(0.0696, rel=1e-3)


def test_axes_of_one_table():
    slews, loads = kit_axes("clkinv_8", "A", "Y", "cell_rise")
    assert slews == pytest.approx(SLEWS_NS, rel=1e-5)
    assert (loads[0], loads[-1]) == pytest.approx((0.0005, 1.38154))
    assert kit_axes("a2bb2oi_1", "B2", "Y", "fall_transition")[1][-1] == pytest.approx(0.0696, rel=1e-3)


def test_axes_of_a_split_arc_agree():
    # fa_2 SUM from A is written as a positive and a negative group
    assert len([group for group in kit_timing("fa_2") if (group.pin, group.related_pin) == ("SUM", "A")]) == 2
    slews, loads = kit_axes("fa_2", "A", "SUM", "cell_fall")
    assert len(slews) == len(loads) == 7


def test_constraint_and_scalar_tables_of_the_kit():
    flop = {(group.pin, group.related_pin, group.timing_type): group for group in kit_timing("sdfrtp_1")}
    pulse = flop[("CLK", "CLK", "min_pulse_width")].tables["rise_constraint"]
    assert (len(pulse.index_1), pulse.index_2, [len(row) for row in pulse.values]) == (3, (), [3])
    setup = flop[("D", "CLK", "setup_rising")].tables["fall_constraint"]
    assert (len(setup.index_1), len(setup.index_2), [len(row) for row in setup.values]) == (3, 3, [3, 3, 3])
    assert set(flop[("Q", "RESET_B", "clear")].tables) == {"cell_fall", "fall_transition"}

    disable = [group for group in kit_timing("ebufn_4") if group.timing_type == "three_state_disable"]
    assert [group.related_pin for group in disable] == ["TE_B"]
    transition = disable[0].tables["rise_transition"]
    assert (transition.template, transition.index_1, transition.index_2, len(transition.values)) == ("scalar", (), (), 1)


def test_arc_senses_merge_a_split_arc():
    senses = kit_arc_senses("mux4_2")
    assert senses[("S0", "X", "combinational")] == "non_unate"
    assert senses[("A0", "X", "combinational")] == "positive_unate"
    assert kit_arc_senses("sdfrtp_1")[("CLK", "D", "setup_rising")] is None


def test_missing_cell_in_the_kit_fails():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1 is not in .*tt_025C_1v80"):
        kit_timing("nokit_1")


def test_missing_table_fails():
    with pytest.raises(KitError, match="no cell_rise table from RESET_B to Q"):
        kit_axes("sdfrtp_1", "RESET_B", "Q", "cell_rise")


# small library of our own

def test_cell_after_its_commented_copy_reads():
    (group,) = kit_timing("case_inv", path=CASE)
    assert (group.pin, group.related_pin, group.timing_type, group.timing_sense, group.line) == (
        "Y", "A", "combinational", "negative_unate", 36
    )
    table = group.tables["cell_rise"]
    assert (table.template, table.index_1, table.index_2) == ("delay_2_3", (0.1, 0.2), (0.001, 0.01, 0.1))
    assert table.values == [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]]
    assert group.tables["rise_transition"].values == [[0.5]]
    assert kit_axes("case_inv", "A", "Y", "cell_rise", path=CASE) == ((0.1, 0.2), (0.001, 0.01, 0.1))


def test_one_axis_table_reads():
    (group,) = kit_timing("case_latch", path=CASE)
    assert (group.pin, group.related_pin, group.timing_type, group.timing_sense) == ("G", "G", "min_pulse_width", None)
    table = group.tables["rise_constraint"]
    assert (table.index_1, table.index_2, table.values) == ((0.1, 0.5, 1.5), (), [[0.3, 0.4, 0.5]])


@pytest.mark.parametrize(
    "name, message",
    [
        ("case_garbled", r"cells.lib:72: values of cell_rise .* rows of \[3, 2\] entries, the axes need \[3, 3\]"),
        ("case_short_pulse", r"cells.lib:99: values of rise_constraint .* rows of \[2\] entries, the axes need \[3\]"),
        ("case_no_index", r"cells.lib:83: cell_fall .* is missing index_2"),
        ("case_missing", r"cell sky130_fd_sc_hd__case_missing is not in .*cells.lib"),
    ],
)
def test_bad_case_fails(name, message):
    with pytest.raises(KitError, match=message):
        kit_timing(name, path=CASE)
