import pytest

from pincouple import kit
from pincouple.liberty import readback, writer
from pincouple.pincap.method import MeasurementError
from pincouple.pincap.summary import summarize
from tests.test_liberty_timing import INDEX_1, INDEX_2, library
from tests.test_summary_readback import GRID

RELATED = [0.01, 0.5, 1.5]
CONSTRAINED = [0.01, 0.5, 1.5]


def made_up(cell, pins, driven=()):
    """Records with made-up values for each pin: free and held, or free alone for a driven output."""
    records = []
    for number, pin in enumerate(pins):
        for edge, offset in (("rise", 0.0), ("fall", -0.5)):
            for slew in GRID:
                modes = (("free", 0.0),) if pin in driven else (("free", 0.0), ("clamped", -0.2))
                for mode, shift in modes:
                    records.append({"pin": pin, "edge": edge, "state": {}, "mode": mode, "slew_ns": slew,
                                    "threshold_ff": 2.0 + number + offset + shift + slew, "swing_ff": 3.0 + number,
                                    "switching": False, "outputs_before": {}, "outputs_after": {}})
    return {"cell": f"sky130_fd_sc_hd__{cell}", "column": "extracted", "corner": "tt", "written_slew_ns": 0.15,
            "slew_grid_ns": GRID, "written_states": {f"{pin}/{edge}": {} for pin in pins for edge in ("rise", "fall")},
            "records": records}


def delay_arc(related, output, sense, kind, tables=writer.TABLE_ORDER, shift=0.0):
    return {"related_pin": related, "output": output, "timing_sense": sense, "timing_type": kind,
            "index_1": INDEX_1, "index_2": INDEX_2, "passes": True,
            "tables": {name: [[shift + 0.02 * (number + 1) + 0.1 * i + 0.3 * j for j in range(len(INDEX_2))]
                              for i in range(len(INDEX_1))] for number, name in enumerate(tables)}}


def constraint_arc(constrained, kind, tables=("rise_constraint", "fall_constraint"), pulse=False):
    if pulse:
        values = {name: [0.1 * (number + 1) + 0.05 * i for i in range(3)] for number, name in enumerate(tables)}
    else:
        values = {name: [[0.1 * (number + 1) + 0.05 * i - 0.02 * j for j in range(3)] for i in range(3)]
                  for number, name in enumerate(tables)}
    return {"related_pin": constrained if pulse else "CLK", "output": None, "constrained": constrained,
            "timing_sense": None, "timing_type": kind, "index_1": RELATED, "index_2": None if pulse else CONSTRAINED,
            "tables": values, "passes": True, "searches": {name: {"unresolved": 0} for name in tables}}


def flop_arcs():
    arcs = [delay_arc("CLK", "Q", "non_unate", "rising_edge"),
            delay_arc("RESET_B", "Q", "positive_unate", "clear", tables=("cell_fall", "fall_transition"))]
    for pin in ("D", "SCD", "SCE"):
        arcs += [constraint_arc(pin, "setup_rising"), constraint_arc(pin, "hold_rising")]
    arcs += [constraint_arc("RESET_B", "recovery_rising", tables=("rise_constraint",)),
             constraint_arc("RESET_B", "removal_rising", tables=("rise_constraint",)),
             constraint_arc("CLK", "min_pulse_width", pulse=True),
             constraint_arc("RESET_B", "min_pulse_width", tables=("fall_constraint",), pulse=True)]
    return {"cell": "sky130_fd_sc_hd__sdfrtp_1", "column": "extracted", "arcs": arcs}


def buffer_arcs():
    return {"cell": "sky130_fd_sc_hd__ebufn_4", "column": "extracted", "arcs": [
        delay_arc("A", "Z", "positive_unate", "combinational"),
        delay_arc("TE_B", "Z", "negative_unate", "three_state_enable", shift=0.01),
        delay_arc("TE_B", "Z", "positive_unate", "three_state_disable")]}


def flop_measurement():
    return made_up("sdfrtp_1", ["CLK", "D", "RESET_B", "SCD", "SCE"])


def buffer_measurement():
    return made_up("ebufn_4", ["A", "TE_B", "Z"], driven=("Z",))


def both_libraries(tmp_path):
    return library(tmp_path, [writer.cell_group(buffer_measurement(), 1e-12, buffer_arcs()),
                              writer.cell_group(flop_measurement(), 1e-12, flop_arcs())])


def test_driven_output_has_no_held_value_and_a_half_held_pin_fails():
    pins = summarize(buffer_measurement())["pins"]
    assert pins["Z"]["rise"]["held_ff"] is None and pins["Z"]["rise"]["share"] is None
    assert pins["A"]["rise"]["held_ff"] == pytest.approx(pins["A"]["rise"]["value_ff"] - 0.2)
    broken = buffer_measurement()
    broken["records"] = [record for record in broken["records"]
                         if not (record["pin"] == "A" and record["mode"] == "clamped" and record["slew_ns"] == 0.5)]
    with pytest.raises(MeasurementError, match="no record"):
        summarize(broken)


def test_three_state_output_and_flop_groups(tmp_path):
    path = both_libraries(tmp_path)
    cells = {group.args[0]: group for group in kit.read_liberty(path).groups if group.name == "cell"}
    buffer = cells["sky130_fd_sc_hd__ebufn_4"]
    z = next(group for group in buffer.groups if group.name == "pin" and group.args == ["Z"])
    assert z.attributes["three_state"][0] == "TE_B" and z.attributes["direction"][0] == "output"
    # Z holds the value measured with its driver off: the mean of 4.15 and 3.65 fF at 0.15 ns
    assert float(z.attributes["capacitance"][0]) == pytest.approx(0.0039, abs=1e-7)
    kinds = [timing.attributes["timing_type"][0] for timing in z.groups if timing.name == "timing"]
    assert kinds == ["combinational", "three_state_enable", "three_state_disable"]

    flop = cells["sky130_fd_sc_hd__sdfrtp_1"]
    ff = next(group for group in flop.groups if group.name == "ff")
    assert ff.args == ["IQ", "IQ_N"]
    assert ff.attributes["clocked_on"][0] == "CLK" and ff.attributes["clear"][0] == "!RESET_B"
    q = next(group for group in flop.groups if group.name == "pin" and group.args == ["Q"])
    clear = [timing for timing in q.groups if timing.name == "timing"][1]
    assert clear.attributes["timing_type"][0] == "clear"
    assert [table.name for table in clear.groups] == ["cell_fall", "fall_transition"]
    clock = next(group for group in flop.groups if group.name == "pin" and group.args == ["CLK"])
    assert clock.attributes["clock"][0] == "true"
    data = next(group for group in flop.groups if group.name == "pin" and group.args == ["D"])
    setup = [timing for timing in data.groups if timing.name == "timing"]
    assert [timing.attributes["timing_type"][0] for timing in setup] == ["setup_rising", "hold_rising"]
    assert [table.args[0] for table in setup[0].groups] == ["pincouple_constraint_3x3"] * 2
    text = path.read_text()
    assert 'lu_table_template ("pincouple_pulse_3")' in text and 'variable_1 : "related_pin_transition";' in text
    assert 'variable_2 : "constrained_pin_transition";' in text


def test_flop_and_three_state_tables_read_back(tmp_path):
    path = both_libraries(tmp_path)
    assert readback.compare_timing(path, [buffer_arcs(), flop_arcs()], []) == []
    assert readback.compare(path, [buffer_measurement(), flop_measurement()], []) == []


@pytest.mark.parametrize("index, table, where", [(2, "rise_constraint", (2, 1)), (10, "fall_constraint", (1,))])
def test_constraint_readback_just_past_the_printed_precision(tmp_path, index, table, where):
    path = both_libraries(tmp_path)
    for shift, fails in ((0.4e-7, False), (0.6e-7, True)):
        moved = flop_arcs()
        values = moved["arcs"][index]["tables"][table]
        if len(where) == 2:
            values[where[0]][where[1]] += shift
        else:
            values[where[0]] += shift
        problems = readback.compare_timing(path, [buffer_arcs(), moved], [])
        assert bool(problems) == fails, problems


def test_enable_and_disable_swapped_fail_readback(tmp_path):
    path = both_libraries(tmp_path)
    swapped = buffer_arcs()
    swapped["arcs"][1]["timing_type"], swapped["arcs"][2]["timing_type"] = "three_state_disable", "three_state_enable"
    problems = readback.compare_timing(path, [swapped, flop_arcs()], [])
    assert problems and all("TE_B to Z" in problem for problem in problems)


def test_pulse_table_without_values_fails(tmp_path):
    path = both_libraries(tmp_path)
    text = path.read_text()
    start = text.index("values", text.index('rise_constraint ("pincouple_pulse_3")'))
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(readback.ReadbackError, match="lacks its index or values"):
        readback.compare_timing(path, [buffer_arcs(), flop_arcs()], [])


def test_constraint_with_an_unknown_table_fails():
    broken = flop_arcs()
    broken["arcs"][2]["tables"]["cell_rise"] = broken["arcs"][2]["tables"].pop("rise_constraint")
    with pytest.raises(ValueError, match="expected some of rise_constraint"):
        writer.cell_group(flop_measurement(), 1e-12, broken)


def test_unresolved_constraint_is_named():
    unresolved = flop_arcs()
    unresolved["arcs"][2].update(passes=False, searches={"rise_constraint": {"unresolved": 2},
                                                         "fall_constraint": {"unresolved": 1}})
    assert writer.arcs_missing(unresolved) == ["D setup_rising has 3 unresolved searches"]


def test_opensta_reads_the_flop_and_the_three_state_buffer(tmp_path, opensta):
    path = both_libraries(tmp_path)
    output = opensta(tmp_path, path, ("sky130_fd_sc_hd__sdfrtp_1", "sky130_fd_sc_hd__ebufn_4"))
    assert "CLK -> Q" in output and "setup" in output and "tristate enable" in output and "tristate disable" in output


# cells and timing groups left out by a signoff accuracy check

EBUFN = "sky130_fd_sc_hd__ebufn_4"
FLOP = "sky130_fd_sc_hd__sdfrtp_1"


def test_left_out_list_is_read_by_column(tmp_path):
    path = tmp_path / "left-out"
    path.write_text(f"# comment\n\nextracted {EBUFN}/Z signoff's arcs check fails\n"
                    f"plain {FLOP} another reason\nplain {EBUFN}/Z/TE_B a third reason\n")
    assert writer.read_left_out(path, "extracted").rows == {f"{EBUFN}/Z": "signoff's arcs check fails"}
    plain = writer.read_left_out(path, "plain")
    assert list(plain.rows) == [FLOP, f"{EBUFN}/Z/TE_B"]
    assert plain.cells == {FLOP: "another reason"}
    assert plain.group_rows(EBUFN) == {f"{EBUFN}/Z/TE_B": "a third reason"}
    assert writer.read_left_out(path, "extracted").cells == {}


@pytest.mark.parametrize("line, message", [
    (f"extracted {EBUFN}", "expected COLUMN NAME REASON"),
    (f"nokit {EBUFN} reason", "expected COLUMN NAME REASON"),
    ("extracted ebufn_4 reason", "expected a cell, CELL/PIN or CELL/PIN/RELATED"),
    (f"extracted {EBUFN}/Z/TE_B/A reason", "expected a cell, CELL/PIN or CELL/PIN/RELATED"),
    (f"extracted {EBUFN}//TE_B reason", "expected a cell, CELL/PIN or CELL/PIN/RELATED"),
    ("extracted sky130_fd_sc_hd__nor3_1/Y reason", "sky130_fd_sc_hd__nor3_1 has no cell description"),
    (f"extracted {EBUFN}/Y reason", f"Y is not a pin of {EBUFN}"),
    (f"extracted {EBUFN}/Z/Z reason", f"Z is not an input of {EBUFN}"),
    (f"extracted {EBUFN} one\nextracted {EBUFN} two", "listed twice for extracted .first on line 2"),
    (f"plain {EBUFN}/Z one\nplain {EBUFN}/Z two", "listed twice for plain"),
    (f"extracted {EBUFN} one\nextracted {EBUFN}/Z two", f"{EBUFN}/Z and {EBUFN} .line 2. overlap"),
    (f"extracted {EBUFN}/Z/A one\nextracted {EBUFN}/Z two", f"{EBUFN}/Z and {EBUFN}/Z/A .line 2. overlap"),
])
def test_garbled_left_out_list_fails_with_its_line(tmp_path, line, message):
    path = tmp_path / "left-out"
    path.write_text("# comment\n" + line + "\n")
    last = 1 + line.count("\n") + 1
    with pytest.raises(ValueError, match=message) as caught:
        writer.read_left_out(path, "extracted")
    assert str(caught.value).startswith(f"{path}:{last}: ")


def test_missing_left_out_list_or_unknown_column_fails(tmp_path):
    with pytest.raises(ValueError, match=f"cannot read {tmp_path / 'missing'}"):
        writer.read_left_out(tmp_path / "missing", "extracted")
    path = tmp_path / "left-out"
    path.write_text(f"plain {EBUFN} reason\n")
    with pytest.raises(ValueError, match=f"{path}: no column named nokit"):
        writer.read_left_out(path, "nokit")


def test_same_name_in_both_columns_reads(tmp_path):
    path = tmp_path / "left-out"
    path.write_text(f"extracted {EBUFN}/Z one\nplain {EBUFN} two\n")
    assert writer.read_left_out(path, "extracted").rows == {f"{EBUFN}/Z": "one"}
    assert writer.read_left_out(path, "plain").rows == {EBUFN: "two"}


def test_cell_left_out_whole():
    listed = writer.LeftOut({EBUFN: "whole", f"{FLOP}/Q": "groups"})
    assert listed.cell_left_out(EBUFN)
    assert not listed.cell_left_out(FLOP)
    assert not writer.LeftOut({f"{EBUFN}/Z": "groups", FLOP: "whole"}).cell_left_out(EBUFN)
    assert writer.LeftOut({f"{EBUFN}/Z": "groups", FLOP: "whole"}).cell_left_out(FLOP)


@pytest.mark.parametrize("rows, pin, related, row", [
    ({f"{EBUFN}/Z": ""}, "Z", "A", f"{EBUFN}/Z"),
    ({f"{EBUFN}/Z": ""}, "Z", "TE_B", f"{EBUFN}/Z"),
    ({f"{EBUFN}/Z/TE_B": ""}, "Z", "TE_B", f"{EBUFN}/Z/TE_B"),
    ({f"{EBUFN}/Z/TE_B": ""}, "Z", "A", None),
    ({f"{EBUFN}/Z/A": ""}, "Z", "TE_B", None),
    ({f"{EBUFN}/Z/A": ""}, "Z", "A", f"{EBUFN}/Z/A"),
    ({EBUFN: ""}, "Z", "A", EBUFN),
    ({f"{FLOP}/Q": ""}, "Z", "A", None),
    ({f"{EBUFN}/A": ""}, "Z", "A", None),
])
def test_timing_group_left_out(rows, pin, related, row):
    listed = writer.LeftOut(rows)
    assert listed.group_row(EBUFN, pin, related) == row
    assert listed.group_left_out(EBUFN, pin, related) == (row is not None)


def test_the_committed_left_out_list_reads():
    from pathlib import Path
    for column in writer.COLUMNS:
        listed = writer.read_left_out(Path(__file__).parents[1] / "signoff" / "left-out", column)
        assert all(reason for reason in listed.rows.values())


def test_readback_leaves_out_the_cells_listed_whole():
    proofs = {"left_out": []}, {"left_out": []}
    assert readback.left_out_cells(*proofs, [], writer.LeftOut({EBUFN: "reason"})) == [EBUFN]
    assert readback.left_out_cells(*proofs, [], writer.LeftOut({f"{EBUFN}/Z": "reason"})) == []
    assert readback.left_out_cells(*proofs, [], writer.LeftOut({f"{EBUFN}/Z": "reason", FLOP: "reason"})) == [FLOP]
