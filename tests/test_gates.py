import itertools
import json
import re
import statistics
from decimal import Decimal
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.liberty.writer import read_left_out
from pincouple.liberty.readback import library_pins
from pincouple.pending import read_pending
from pincouple.sample import read_sample
from pincouple.timing.kittables import kit_timing
from pincouple.pincap.kitproof import limit_pct

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("extracted", "plain")
CELLS_OF_SPEC = [f"sky130_fd_sc_hd__{name}" for name in ("a2bb2oi_1", "mux4_2", "fa_2", "ebufn_4", "sdfrtp_1", "clkinv_8")]
CORNER = "tt"
CORNER_NAME = "tt_025C_1v80"


def library(column):
    path = ROOT / "build" / "lib" / column / CORNER / f"pincouple_{column}__{CORNER_NAME}.lib"
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return path


def proof(column):
    path = ROOT / "build" / "proof" / column / CORNER / "kit.json"
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return json.loads(path.read_text())


# kit proof, read from the written library


@pytest.mark.parametrize("column", COLUMNS)
def test_kit_median_of_the_written_library(column):
    unit, written = library_pins(library(column))
    assert set(written) <= set(proof(column)["written"])
    errors = []
    for cell, pins in written.items():
        shipped = kit.kit_pin_caps(cell, CORNER_NAME)
        assert sorted(pins) == sorted(shipped)
        for pin, values in pins.items():
            for key in ("rise_capacitance", "fall_capacitance"):
                errors.append(abs(values[key] - shipped[pin][key]) / shipped[pin][key] * 100)
    median = statistics.median(errors)
    assert median <= limit_pct(column), f"{column} median error {median:.1f}% misses {limit_pct(column)}%"


def ci_sample_cells():
    return {kit.full_name(cell) for cell in read_sample(ROOT / ".ci" / "sample").cells}


def timing_proof(column):
    path = ROOT / "build" / "proof" / column / CORNER / "timing.json"
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return json.loads(path.read_text())


@pytest.mark.parametrize("column", COLUMNS)
def test_left_out_cells_stand_on_the_pending_list(column):
    rows = {row.key: row for row in read_pending(ROOT / "signoff" / "pending")}
    capacitance, timing = proof(column), timing_proof(column)
    medians = {cell: f"{capacitance['cell_median_pct'][cell]:.1f}%" for cell in capacitance["left_out"]}
    for cell in timing["left_out"]:
        medians.setdefault(cell, f"{timing['cells'][cell]['both_median_pct']:.1f}%")
    # a cell that a signoff accuracy check fails is left out by the left-out list, and its row gives
    # signoff's figures; a group row leaves its cell in the library
    by_signoff = read_left_out(ROOT / "signoff" / "left-out", column).cells
    for cell in by_signoff:
        medians.setdefault(cell, "signoff's")
    for cell, median in medians.items():
        key = f"pincouple-{column}:liberty:{cell}/{CORNER}/present"
        assert key in rows, f"{cell} is left out of the {column} library but has no pending row {key}"
        assert median in rows[key].reason, f"{key} does not give the measured {median}"
    # A cell outside this build (make test builds the CI sample) keeps the row that the full make
    # lib's figures wrote; a measured cell's row must match this build's verdict. In a full make lib
    # a cell that the CI sample leaves out is written and still keeps its row, which CI needs and
    # which must say so.
    measured = set(capacitance["cell_median_pct"]) | set(timing["cells"])
    sampled = ci_sample_cells()
    for key in rows:
        match = re.fullmatch(rf"pincouple-{column}:liberty:(\S+)/{CORNER}/present", key)
        if not match:
            continue
        cell = match.group(1)
        if cell not in measured:
            assert cell in CELLS_OF_SPEC, f"{key} names a cell outside the specification"
        elif cell not in medians:
            assert cell not in sampled and "the CI sample does not build" in rows[key].reason, (
                f"{key} stands for a cell that is written")
    _, written = library_pins(library(column))
    assert sorted(written) == sorted(set(capacitance["written"]) & set(timing["written"]) - set(by_signoff))


SKIPPED_TABLES = "table median: not characterised in CI; the full make lib gives"


@pytest.mark.parametrize("column", COLUMNS)
def test_skipped_arcs_stand_on_the_pending_list_with_the_full_build_figure(column):
    # make test runs no arc of a cell that its pin capacitance leaves out, so the row of a sampled
    # cell gives the full make lib's table median and says so. A build that characterised the cell
    # must give the row's figure.
    rows = {row.key: row for row in read_pending(ROOT / "signoff" / "pending")}
    capacitance, timing = proof(column), timing_proof(column)
    skipped = timing["not_characterised"]
    assert set(skipped) <= set(capacitance["left_out"]), f"{sorted(skipped)} are skipped but written"
    for cell in set(capacitance["left_out"]) & ci_sample_cells():
        reason = rows[f"pincouple-{column}:liberty:{cell}/{CORNER}/present"].reason
        assert SKIPPED_TABLES in reason, f"{cell} ({column}): the row does not say '{SKIPPED_TABLES}'"
        if cell in skipped:
            assert skipped[cell]["median_pct"] == pytest.approx(capacitance["cell_median_pct"][cell])
        else:
            figure = f"{SKIPPED_TABLES} {timing['cells'][cell]['both_median_pct']:.1f}%"
            assert figure in reason, f"{cell} ({column}): the row does not give '{figure}'"


@pytest.mark.parametrize("column", COLUMNS)
def test_left_out_groups_stand_on_the_pending_list(column):
    rows = {row.key: row for row in read_pending(ROOT / "signoff" / "pending")}
    listed = read_left_out(ROOT / "signoff" / "left-out", column)
    for name in listed.rows:
        if "/" in name:
            cell = name.split("/")[0]
            keys = [key for key, row in rows.items() if row.name == "project" and row.item == cell]
            assert keys, f"{name} is left out of the {column} library but no project:CHECK:{cell} row stands"
            assert all(rows[key].reason.startswith("tool:") for key in keys), keys


@pytest.mark.parametrize("column", COLUMNS)
def test_left_out_groups_are_absent_from_the_written_library(column):
    listed = read_left_out(ROOT / "signoff" / "left-out", column)
    path = library(column)
    _, written = library_pins(path)
    timing = liberty_timing(path)
    for name in listed.rows:
        cell = name.split("/")[0]
        if "/" in name and cell in proof(column)["written"] and cell in timing_proof(column)["written"]:
            assert cell in written, f"{name} is a group row, but {cell} is not in {path}"
    for cell, groups in timing.items():
        for related, pin, kind, _ in groups:
            row = listed.group_row(cell, pin, related)
            assert row is None, f"{path}: {cell} {related} to {pin} {kind} is written, but {row} is left out"


# delay and transition tables against the kit, read from the written library

TIMING_CASES = ROOT / "tests" / "cases" / "timing_report"
DELAY_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
TIME_TO_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_TO_PF = {"ff": 1e-3, "pf": 1.0}


def axis_points(text: str, scale: float, where: str) -> list[tuple[float, float]]:
    """(value, half of the last printed digit) of every axis entry, both scaled to ns or pF."""
    points = []
    for item in text.split(","):
        try:
            decimal = Decimal(item.strip())
        except ArithmeticError:
            raise AssertionError(f"{where}: {item.strip()!r} is not a number") from None
        points.append((float(decimal) * scale, 0.5 * 10.0 ** decimal.as_tuple().exponent * scale))
    return points


def liberty_timing(path) -> dict:
    """cell -> (related_pin, pin, timing_type, timing_sense) -> table -> (index_1, index_2, values), in ns
    and pF. The groups of one such key that differ by when (one per side state) are taken as their
    pointwise largest value, which is what OpenSTA uses with no case set."""
    library = kit.read_liberty(path)
    match = re.fullmatch(r"\s*1\s*(ps|ns|us)\s*", library.attributes.get("time_unit", ("",))[0])
    assert match, f"{path}: time_unit is missing or not 1ps, 1ns or 1us"
    time_scale = TIME_TO_NS[match.group(1)]
    units = [args for name, args, _ in library.complex if name == "capacitive_load_unit"]
    assert len(units) == 1 and len(units[0]) == 2 and units[0][1].lower() in LOAD_TO_PF, (
        f"{path}: capacitive_load_unit is missing or garbled")
    load_scale = float(units[0][0]) * LOAD_TO_PF[units[0][1].lower()]

    found = {}
    for cell in (group for group in library.groups if group.name == "cell"):
        arcs = found.setdefault(cell.args[0], {})
        seen = set()
        for pin in (group for group in cell.groups if group.name == "pin"):
            for timing in (group for group in pin.groups if group.name == "timing"):
                related = timing.attributes.get("related_pin", ("",))[0].split()
                timing_type = timing.attributes.get("timing_type", ("combinational",))[0]
                sense = timing.attributes.get("timing_sense", (None,))[0]
                when = timing.attributes.get("when", (None,))[0]
                assert related, f"{path}:{timing.line}: timing group without related_pin"
                for table in (group for group in timing.groups if group.name in DELAY_TABLES):
                    where = f"{path}:{table.line} {table.name}"
                    complex_of = {name: args for name, args, _ in table.complex}
                    assert {"index_1", "index_2", "values"} <= set(complex_of), f"{where}: index or values missing"
                    index_1 = axis_points(complex_of["index_1"][0], time_scale, where)
                    index_2 = axis_points(complex_of["index_2"][0], load_scale, where)
                    values = [[value * time_scale for value, _ in axis_points(row, 1.0, where)]
                              for row in complex_of["values"]]
                    assert [len(row) for row in values] == [len(index_2)] * len(index_1), f"{where}: values do not fit the axes"
                    for name, related_pin in itertools.product(pin.args, related):
                        group_key = (related_pin, name, timing_type, sense, when, table.name)
                        assert group_key not in seen, f"{where}: given twice for {related_pin} to {name}"
                        seen.add(group_key)
                        tables = arcs.setdefault((related_pin, name, timing_type, sense), {})
                        tables[table.name] = larger_of(tables.get(table.name), (index_1, index_2, values), where)
    return found


def larger_of(first, second, where):
    """The pointwise largest of two tables on the same axes; first may be None."""
    if first is None:
        return second
    assert (first[0], first[1]) == (second[0], second[1]), f"{where}: groups of one sense on different axes"
    return first[0], first[1], [[max(a, b) for a, b in zip(row, other)] for row, other in zip(first[2], second[2])]


def on_axis(points, value, where) -> int:
    # The writer prints axes to a fixed number of decimals, so a kit point
    # is matched within half of our last printed digit.
    matches = [index for index, (point, half) in enumerate(points) if abs(point - value) <= half * (1 + 1e-9) + 1e-15]
    assert len(matches) == 1, f"{where}: the kit's point {value:g} is on our axis {len(matches)} times, not once"
    return matches[0]


def kit_table_errors(cell, arcs, groups, time_scale=1.0, load_scale=1.0) -> list[tuple[str, float]]:
    """(delay or transition, (ours - kit) / kit) at every point of the kit's combinational tables of the
    cell, each against ours of the same related pin, pin and sense."""
    shipped = {}
    for group in groups:
        if group.timing_type == "combinational":
            shipped.setdefault((group.related_pin, group.pin, group.timing_type, group.timing_sense), []).append(group)
    ours = {key: tables for key, tables in arcs.items() if key[2] == "combinational"}
    assert set(ours) == set(shipped), f"{cell}: our arcs {sorted(ours, key=str)}, the kit's {sorted(shipped, key=str)}"

    errors = []
    for key, kit_groups in shipped.items():
        assert len(kit_groups) == 1, (f"{cell} {key[0]} to {key[1]}: the kit writes this arc as {len(kit_groups)} "
                                      f"{key[3]} timing groups")
        for name, kind in DELAY_TABLES.items():
            assert name in ours[key] and name in kit_groups[0].tables, f"{cell} {key[0]} to {key[1]}: {name} is missing"
            index_1, index_2, values = ours[key][name]
            table = kit_groups[0].tables[name]
            for kit_i, slew in enumerate(table.index_1):
                i = on_axis(index_1, slew * time_scale, f"{cell} {key[0]} to {key[1]} {name} index_1")
                for kit_j, load in enumerate(table.index_2):
                    j = on_axis(index_2, load * load_scale, f"{cell} {key[0]} to {key[1]} {name} index_2")
                    theirs = table.values[kit_i][kit_j] * time_scale
                    assert theirs > 0, f"{cell} {key[0]} to {key[1]} {name}: the kit gives {theirs:g} ns"
                    errors.append((kind, (values[i][j] - theirs) / theirs))
    return errors


@pytest.mark.parametrize("column", COLUMNS)
def test_kit_median_of_the_written_delay_tables(column):
    path = library(column)
    written = liberty_timing(path)
    header = kit.read_header(kit.shipped_liberty(CORNER_NAME))
    time_scale, load_scale = header.time_unit_seconds / 1e-9, header.cap_unit_farads / 1e-12
    errors = []
    for cell, arcs in written.items():
        errors += kit_table_errors(cell, arcs, kit_timing(cell, CORNER_NAME), time_scale, load_scale)
    assert errors, f"{path} holds no delay or transition table"
    median = statistics.median(abs(error) * 100 for _, error in errors)
    assert median <= limit_pct(column) + 1e-9, (
        f"{column} median error of delays and transitions {median:.1f}% misses {limit_pct(column)}%")


def case_errors(name, cell):
    groups = kit_timing(cell, path=TIMING_CASES / "kit.lib")
    return kit_table_errors(cell, liberty_timing(TIMING_CASES / name)[f"sky130_fd_sc_hd__{cell}"], groups)


@pytest.mark.parametrize("name", ["ours.lib", "ours_ps.lib"])
def test_delay_table_gate_on_a_small_library(name):
    errors = case_errors(name, "case_a21oi")
    assert len(errors) == 16
    assert statistics.median(abs(error) for kind, error in errors if kind == "delay") == pytest.approx(0.10)
    assert statistics.median(abs(error) for kind, error in errors if kind == "transition") == pytest.approx(0.04)
    assert statistics.median(abs(error) for _, error in errors) == pytest.approx(0.055)
    assert max(error for _, error in errors) == pytest.approx(0.5)


def test_delay_table_gate_matches_a_point_within_print_resolution():
    # the kit's load 0.00187299 pF is written as 0.0018730
    errors = case_errors("ours.lib", "case_fine")
    assert [error for _, error in errors] == pytest.approx([0.1] * 16)


def test_delay_table_gate_fails_on_a_kit_point_off_our_axis():
    with pytest.raises(AssertionError, match=r"case_a21oi B1 to Y cell_rise index_1: the kit's point 0.4 is on our axis 0 times"):
        case_errors("ours_missing_point.lib", "case_a21oi")


def test_delay_table_gate_fails_on_one_non_unate_group_against_a_split_kit_arc():
    arcs = {("A", "X", "combinational", "non_unate"): {}}
    with pytest.raises(AssertionError, match="our arcs .*non_unate.*, the kit's .*negative_unate"):
        kit_table_errors("case_xor2", arcs, kit_timing("case_xor2", path=TIMING_CASES / "kit.lib"))


def test_delay_table_gate_fails_on_a_missing_arc():
    with pytest.raises(AssertionError, match="our arcs .*, the kit's"):
        kit_table_errors("case_nand2", {("A", "Y", "combinational", "negative_unate"): {}},
                         kit_timing("case_nand2", path=TIMING_CASES / "kit.lib"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_groups_of_one_sense_read_as_their_largest_value(order):
    axes = ([(0.1, 0.0), (0.4, 0.0)], [(0.01, 0.0), (0.04, 0.0)])
    tables = [(*axes, [[0.10, 0.20], [0.35, 0.60]]), (*axes, [[0.09, 0.25], [0.40, 0.55]])]
    first, second = (tables[index] for index in order)
    assert larger_of(larger_of(None, first, "case"), second, "case")[2] == [[0.10, 0.25], [0.40, 0.60]]
    with pytest.raises(AssertionError, match="different axes"):
        larger_of(first, (axes[0], [(0.01, 0.0), (0.05, 0.0)], second[2]), "case")
