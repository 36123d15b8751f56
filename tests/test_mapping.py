import re
import tempfile
from pathlib import Path

import pytest

from pincouple import mapping
from pincouple.mapping import MappingError, MappingRefused, Port
from pincouple.pending import read_pending

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mapping"
DESIGN = CASES / "adder_compare.v"
GATES = CASES / "adder_compare_gates.v"
TOP = "adder_compare"
VECTORS = 2 ** 9
COLUMNS = ("extracted", "plain")
CORNER = "tt"
CORNER_NAME = "tt_025C_1v80"
YOSYS_ROW = "plan:landing:yosys-map"
# the cut libraries come from the column that holds the most cells
CUT_COLUMN = "extracted"


def library(column):
    path = ROOT / "build" / "lib" / column / CORNER / f"pincouple_{column}__{CORNER_NAME}.lib"
    assert path.is_file(), f"{path} is missing; make lib builds it"
    return path


def pending_keys():
    return {row.key for row in read_pending(ROOT / "signoff" / "pending")}


# cut libraries

CELL_OPENING = re.compile(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')


def _braces(line: str) -> int:
    visible = re.sub(r'"[^"]*"|/\*.*?\*/', "", line)
    assert "/*" not in visible and '"' not in visible, f"a comment or string runs past the line: {line!r}"
    return visible.count("{") - visible.count("}")


def split_library(text: str) -> tuple[str, dict[str, str], str]:
    """The text ahead of the first cell group, each cell group, and the text after the last one.
    Every cell group must open on a line of its own inside the library group."""
    header, groups, footer = [], {}, []
    depth, name = 0, None
    for line in text.splitlines(keepends=True):
        opening = CELL_OPENING.match(line)
        if name is None and depth == 1 and opening:
            name = opening.group(1)
            assert name not in groups, f"cell {name} is given twice"
            assert not "".join(footer).strip(), f"text between cell groups: {''.join(footer)!r}"
            groups[name], footer = "", []
        if name is not None:
            groups[name] += line
        elif groups:
            footer.append(line)
        else:
            header.append(line)
        depth += _braces(line)
        if name is not None and depth == 1:
            name = None
    assert depth == 0 and name is None, "the library group is not closed"
    return "".join(header), groups, "".join(footer)


def keep_cells(source: Path, names: list[str], target: Path) -> Path:
    header, groups, footer = split_library(source.read_text())
    missing = [name for name in names if name not in groups]
    assert not missing, f"{source} holds no cell group of {', '.join(missing)}"
    target.write_text(header + "".join(groups[name] for name in names) + footer)
    return target


def kind(cell_class) -> str | None:
    """inverter, buffer or gate, a two-input function from which an inverter can build every other one."""
    if (cell_class.inputs, cell_class.outputs) == (1, 1):
        return {"10": "inverter", "01": "buffer"}.get(cell_class.truth[0])
    if (cell_class.inputs, cell_class.outputs) == (2, 1) and cell_class.truth[0].count("1") in (1, 3):
        return "gate"
    return None


def classes_for_cuts(path: Path) -> list:
    """The library's cell classes, its first inverter, buffer and gate ahead of the rest."""
    classes = mapping.cell_classes(path)
    first = []
    for wanted in ("inverter", "buffer", "gate"):
        first += [cell_class for cell_class in classes if kind(cell_class) == wanted][:1]
    return first + [cell_class for cell_class in classes if cell_class not in first]


def cut(count: int, folder: Path) -> tuple[Path, list[str]]:
    source = library(CUT_COLUMN)
    classes = classes_for_cuts(source)
    assert len(classes) >= count, f"{source} holds {len(classes)} cell classes, {count} are needed"
    kept = [name for cell_class in classes[:count] for name in cell_class.cells]
    path = keep_cells(source, kept, folder / f"cut_{count}.lib")
    assert mapping.count_classes(path) == count
    return path, kept


# the written libraries

@pytest.mark.parametrize("column", COLUMNS)
def test_the_design_maps_with_each_written_library(column, tmp_path):
    path = library(column)
    classes = mapping.count_classes(path)
    if classes < mapping.LEAST_CLASSES:
        with pytest.raises(MappingRefused) as refusal:
            mapping.map_design(DESIGN, TOP, path, tmp_path)
        assert refusal.value.classes == classes, f"ABC counts {refusal.value.classes} classes in {path}, we count {classes}"
        assert YOSYS_ROW in pending_keys(), f"ABC refuses the {column} library, and {YOSYS_ROW} is not on the pending list"
        return
    result = mapping.map_design(DESIGN, TOP, path, tmp_path)
    assert set(result.cells) <= set(mapping.library_cells(path))
    assert mapping.compare_vectors(DESIGN, TOP, result.netlist, tmp_path) == VECTORS


def test_a_long_temporary_folder_still_maps(tmp_path, monkeypatch):
    # ABC's readline hung on a source line wider than the screen, which a long TMPDIR gives
    long_folder = tmp_path / ("deep_" * 12) / ("deeper_" * 6)
    long_folder.mkdir(parents=True)
    assert len(str(long_folder)) > 120
    monkeypatch.setattr(tempfile, "tempdir", str(long_folder))
    monkeypatch.setenv("TMPDIR", str(long_folder))
    for name in ("TERM", "COLUMNS", "LINES"):
        monkeypatch.delenv(name, raising=False)
    result = mapping.map_design(DESIGN, TOP, library("extracted"), tmp_path / "run", timeout=60)
    assert result.cells


# A NOR2 has the NAND2's pins, so one instance can change type and nothing else.
SWAPPED = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1")


@pytest.mark.parametrize("column", COLUMNS)
def test_a_mapped_netlist_with_one_gate_changed_fails(column, tmp_path):
    path = library(column)
    assert mapping.count_classes(path) >= mapping.LEAST_CLASSES, f"the {column} library does not map"
    result = mapping.map_design(DESIGN, TOP, path, tmp_path)
    text = result.netlist.read_text()
    original, replacement = SWAPPED
    assert re.search(rf"^\s*{original}\s", text, re.M), f"the {column} mapping uses no {original}"
    changed = tmp_path / "changed.v"
    changed.write_text(re.sub(rf"^(\s*){original}(\s)", rf"\g<1>{replacement}\g<2>", text, count=1, flags=re.M))
    assert changed.read_text().count(replacement) == 1
    with pytest.raises(MappingError, match="differ"):
        mapping.compare_vectors(DESIGN, TOP, changed, tmp_path / "changed")


def test_the_pending_row_stands_while_a_library_is_refused():
    refused = [column for column in COLUMNS if mapping.count_classes(library(column)) < mapping.LEAST_CLASSES]
    if refused:
        assert YOSYS_ROW in pending_keys(), f"ABC refuses {', '.join(refused)}, and {YOSYS_ROW} is not pending"
    else:
        assert YOSYS_ROW not in pending_keys(), f"every library maps, so {YOSYS_ROW} must leave the pending list"


# just below and at ABC's limit

@pytest.mark.parametrize("count", [1, 2])
def test_a_library_cut_below_three_classes_is_refused(count, tmp_path):
    path, _ = cut(count, tmp_path)
    with pytest.raises(MappingRefused, match=f"Library with only {count} cell classes cannot be used") as refusal:
        mapping.map_design(DESIGN, TOP, path, tmp_path / "run")
    assert refusal.value.classes == count


def test_a_library_cut_to_three_classes_maps(tmp_path):
    # ABC's &nf has stopped on sets without a buffer and a two-input gate, so the three are those
    source = library(CUT_COLUMN)
    kinds = [kind(cell_class) for cell_class in classes_for_cuts(source)[:3]]
    assert kinds == ["inverter", "buffer", "gate"], f"{source} lacks an inverter, buffer or gate (found {kinds})"
    path, kept = cut(3, tmp_path)
    result = mapping.map_design(DESIGN, TOP, path, tmp_path / "run")
    assert set(result.cells) <= set(kept)
    assert mapping.compare_vectors(DESIGN, TOP, result.netlist, tmp_path / "run") == VECTORS


# class counting

@pytest.mark.parametrize("reverse", [False, True])
def test_cells_of_one_function_count_once(reverse, tmp_path):
    source = CASES / "classes.lib"
    names = mapping.library_cells(source)
    path = keep_cells(source, names[::-1] if reverse else names, tmp_path / "classes.lib")
    found = sorted(sorted(cell_class.cells) for cell_class in mapping.cell_classes(path))
    assert found == [["case_inverter"], ["case_nand_large", "case_nand_small"]]


def test_three_state_sequential_and_dont_use_cells_are_not_counted(tmp_path):
    source = CASES / "classes.lib"
    path = keep_cells(source, ["case_three_state", "case_flop", "case_avoided"], tmp_path / "skipped.lib")
    assert mapping.count_classes(path) == 0
    path = keep_cells(source, ["case_three_state", "case_inverter", "case_flop"], tmp_path / "one.lib")
    assert mapping.count_classes(path) == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_inputs_are_taken_in_file_order(reverse, tmp_path):
    source = CASES / "pin_order.lib"
    names = mapping.library_cells(source)
    path = keep_cells(source, names[::-1] if reverse else names, tmp_path / "pin_order.lib")
    found = sorted(sorted(cell_class.cells) for cell_class in mapping.cell_classes(path))
    assert found == [["case_and_not_ab", "case_and_not_ba"], ["case_and_not_swapped"]]


@pytest.mark.parametrize("name", ["classes.lib", "pin_order.lib"])
def test_abc_counts_the_case_libraries_as_we_do(name, tmp_path):
    with pytest.raises(MappingRefused) as refusal:
        mapping.map_design(DESIGN, TOP, CASES / name, tmp_path)
    assert refusal.value.classes == mapping.count_classes(CASES / name) == 2


@pytest.mark.parametrize("name, reason", [
    ("garbled.lib", "never closed"),
    ("garbled_function.lib", "garbled expression"),
    ("missing.lib", "cannot read"),
])
def test_a_garbled_or_missing_library_raises(name, reason):
    with pytest.raises(MappingError, match=reason):
        mapping.count_classes(CASES / name)


# stat section

STAT = """
6. Printing statistics.

=== adder_compare ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       67        - wires
        7        - ports
       67  576.803 cells
       26  422.906   sky130_fd_sc_hd__clkinv_8
       41  153.898   sky130_fd_sc_hd__nand2_1

   Chip area for module '\\adder_compare': 576.803200
"""
KNOWN = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand2_1"]


def test_the_stat_section_gives_the_cells_used():
    used, summary = mapping.mapped_cells(STAT, TOP, KNOWN)
    assert used == {"sky130_fd_sc_hd__clkinv_8": 26, "sky130_fd_sc_hd__nand2_1": 41}
    assert summary == "67  576.803 cells"


@pytest.mark.parametrize("log, reason", [
    (STAT.replace("41  153.898   sky130_fd_sc_hd__nand2_1", "41   $_NAND_"), r"internal gates .*\$_NAND_ 41"),
    (STAT.replace("nand2_1", "nor2_1"), "nor2_1, which the library does not hold"),
    (STAT.replace("       67  576.803 cells", "       66  576.803 cells"), "add up to 67"),
    (STAT.replace("6. Printing statistics.", "6. Executing Verilog backend."), "no stat section"),
])
def test_a_wrong_stat_section_raises(log, reason):
    with pytest.raises(MappingError, match=reason):
        mapping.mapped_cells(log, TOP, KNOWN)


# vector comparison

def test_a_netlist_with_one_gate_changed_fails_the_vector_comparison(tmp_path):
    assert mapping.compare_vectors(DESIGN, TOP, GATES, tmp_path / "whole") == VECTORS
    text = GATES.read_text()
    assert text.count("sky130_fd_sc_hd__xor3_1 sum_2 ") == 1
    changed = tmp_path / "changed.v"
    changed.write_text(text.replace("sky130_fd_sc_hd__xor3_1 sum_2 ", "sky130_fd_sc_hd__xnor3_1 sum_2 "))
    with pytest.raises(MappingError, match=r"sum\[2\] differ"):
        mapping.compare_vectors(DESIGN, TOP, changed, tmp_path / "changed")


INPUTS = [Port("a", "input", "[1:0]")]
OUTPUTS = [Port("y", "output", ""), Port("z", "output", "")]


def printout(vectors=range(4), mapped=None, end=True) -> str:
    lines = []
    for vector in vectors:
        reference = f"{vector % 2}{vector // 2}"
        lines.append(f"vector {vector:02b} reference {reference} mapped {(mapped or {}).get(vector, reference)}")
    return "\n".join(lines + (["end"] if end else [])) + "\n"


def test_a_whole_printout_counts_every_vector():
    assert mapping.compare_printout(printout(), INPUTS, OUTPUTS) == 4


@pytest.mark.parametrize("text, reason", [
    (printout(mapped={2: "x0"}), "x or z"),
    (printout(mapped={1: "1z"}), "x or z"),
    (printout(mapped={3: "10"}), r"z differ"),
    (printout(end=False), "no end marker"),
    (printout(range(3)), "3 vectors printed, 4 expected"),
    (printout([0, 1, 2, 2]), "printed twice"),
    (printout() + "vector 00 reference 00 mapped 00\n", "after the end marker"),
    (printout().replace("vector 01", "vector 01 extra"), "cannot parse"),
])
def test_a_wrong_printout_raises(text, reason):
    with pytest.raises(MappingError, match=reason):
        mapping.compare_printout(text, INPUTS, OUTPUTS)
