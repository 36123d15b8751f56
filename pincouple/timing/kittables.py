"""Timing groups of one cell read from the kit's Liberty, for table axes and comparison only."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from pincouple.kit import KitError, _open, _parse_liberty, cell_group, full_name, shipped_liberty

SCALAR = "scalar"


@dataclass(frozen=True)
class Table:
    """values has one row per index_1 entry for a 2-D table, one row for a 1-D table, and [[value]] for a scalar."""

    name: str
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: list[list[float]]
    line: int


@dataclass(frozen=True)
class TimingGroup:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict[str, Table]
    line: int


def _numbers(text: str, path: Path, line: int, what: str) -> list[float]:
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise KitError(f"{path}:{line}: {what} is not a list of numbers: {text!r}") from None


def _templates(path: Path) -> dict[str, int]:
    """Number of axes of every table template in the library header."""
    with _open(path) as handle:
        root = _parse_liberty(enumerate(handle, 1), path, stop=lambda group, depth: group.name == "cell" and depth == 2)
    if len(root.groups) != 1 or root.groups[0].name != "library":
        raise KitError(f"{path}: the file must hold exactly one library group")

    axes = {SCALAR: 0}
    for group in root.groups[0].groups:
        if group.name == "lu_table_template":
            if len(group.args) != 1:
                raise KitError(f"{path}:{group.line}: {group.name} needs exactly one name")
            axes[group.args[0]] = sum(1 for key in group.attributes if re.fullmatch(r"variable_[123]", key))
    return axes


def _table(group, axes: dict[str, int], path: Path, owner: str) -> Table:
    where = f"{group.name} of {owner}"
    if len(group.args) != 1:
        raise KitError(f"{path}:{group.line}: {where} needs exactly one template name")
    template = group.args[0]
    if template not in axes:
        raise KitError(f"{path}:{group.line}: {where} names the unknown template {template}")
    count = axes[template]

    found = {}
    for key, args, line in group.complex:
        if key in ("index_1", "index_2", "index_3", "values"):
            if key in found:
                raise KitError(f"{path}:{line}: {key} of {where} is given twice")
            found[key] = (args, line)

    # The kit's templates carry placeholder axes (1, 2, 3, ...), so every
    # table must give its own index rather than fall back on the template.
    indexes = []
    for position in range(1, 4):
        key = f"index_{position}"
        if position > count:
            if key in found:
                raise KitError(f"{path}:{found[key][1]}: {where} has {key}, but template {template} has {count} axes")
            continue
        if key not in found:
            raise KitError(f"{path}:{group.line}: {where} is missing {key}")
        args, line = found[key]
        if len(args) != 1:
            raise KitError(f"{path}:{line}: {key} of {where} must be one quoted list")
        indexes.append(tuple(_numbers(args[0], path, line, f"{key} of {where}")))
    if "values" not in found:
        raise KitError(f"{path}:{group.line}: {where} has no values")
    if count > 2:
        raise KitError(f"{path}:{group.line}: {where} has {count} axes, and only tables of up to two are read")

    args, line = found["values"]
    values = [_numbers(row, path, line, f"values of {where}") for row in args]
    shape = [len(row) for row in values]
    if count == 0:
        expected = [1]
    elif count == 1:
        expected = [len(indexes[0])]
    else:
        expected = [len(indexes[1])] * len(indexes[0])
    if shape != expected:
        raise KitError(f"{path}:{line}: values of {where} have rows of {shape} entries, the axes need {expected}")
    index_1, index_2 = (*indexes, (), ())[:2]
    return Table(name=group.name, template=template, index_1=index_1, index_2=index_2, values=values, line=group.line)


def kit_timing(cell: str, corner: str = "tt_025C_1v80", path: Path | None = None) -> list[TimingGroup]:
    """Every timing group of the cell, one entry per pin and related pin, in file order."""
    name = full_name(cell)
    path = Path(path) if path is not None else shipped_liberty(corner)
    axes = _templates(path)
    group = cell_group(name, path)

    found = []
    for pin_group in group.groups:
        if pin_group.name in ("bus", "bundle"):
            raise KitError(f"{path}:{pin_group.line}: {pin_group.name} groups of {name} are not read")
        if pin_group.name != "pin":
            continue
        for timing in (child for child in pin_group.groups if child.name == "timing"):
            owner = f"the timing group of {name} pin {', '.join(pin_group.args)} on line {timing.line}"
            attribute = {key: value for key, (value, _) in timing.attributes.items()}
            if not attribute.get("related_pin", "").split():
                raise KitError(f"{path}:{timing.line}: {owner} has no related_pin")
            tables = {}
            for table in timing.groups:
                if table.name in tables:
                    raise KitError(f"{path}:{table.line}: {table.name} of {owner} is given twice")
                tables[table.name] = _table(table, axes, path, owner)
            for pin, related in itertools.product(pin_group.args, attribute["related_pin"].split()):
                found.append(TimingGroup(
                    pin=pin,
                    related_pin=related,
                    timing_type=attribute.get("timing_type", "combinational"),
                    timing_sense=attribute.get("timing_sense"),
                    when=attribute.get("when"),
                    tables=tables,
                    line=timing.line,
                ))
    return found


def kit_arc_senses(cell: str, corner: str = "tt_025C_1v80", path: Path | None = None) -> dict[tuple[str, str, str], str | None]:
    """The timing sense of every (related_pin, pin, timing_type) in the kit, None for constraints.

    The kit writes a non-unate arc as one positive and one negative group
    (fa_2 SUM, mux4_2 S0), so those two together read as non_unate.
    """
    senses = {}
    for group in kit_timing(cell, corner, path):
        key = (group.related_pin, group.pin, group.timing_type)
        senses.setdefault(key, set()).add(group.timing_sense)
    combined = {}
    for key, found in senses.items():
        if found == {None}:
            combined[key] = None
        elif None in found:
            raise KitError(f"{full_name(cell)}: some timing groups of {key} give a timing_sense and some do not")
        else:
            combined[key] = found.pop() if len(found) == 1 else "non_unate"
    return combined


def kit_axes(
    cell: str,
    related_pin: str,
    output: str,
    table: str,
    *,
    timing_type: str | None = None,
    corner: str = "tt_025C_1v80",
    path: Path | None = None,
) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(index_1, index_2) of one table; every timing group that holds it must agree."""
    groups = [
        group for group in kit_timing(cell, corner, path)
        if group.pin == output and group.related_pin == related_pin and table in group.tables
        and (timing_type is None or group.timing_type == timing_type)
    ]
    if not groups:
        raise KitError(f"{full_name(cell)} has no {table} table from {related_pin} to {output}")
    found = {(group.tables[table].index_1, group.tables[table].index_2) for group in groups}
    if len(found) > 1:
        lines = ", ".join(str(group.tables[table].line) for group in groups)
        raise KitError(f"{full_name(cell)}: the {table} tables from {related_pin} to {output} (lines {lines}) have different axes")
    return found.pop()
