"""Liberty readback: every written capacitance equals the free-output measurement it stands for."""

import argparse
import json
import sys
from pathlib import Path

from pincouple import kit
from pincouple.liberty.writer import LeftOut, arc_pin, arcs_missing, characterised, read_left_out
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import EDGES, MeasurementError
from pincouple.pincap.summary import index_records, lookup

PRINTED_DECIMALS = 7


class ReadbackError(RuntimeError):
    pass


def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise ReadbackError(f"{where}: {text!r} is not a number") from None


def library_pins(path: Path) -> tuple[float, dict]:
    """Capacitance unit in farads, and cell -> pin -> written values in that unit."""
    return pins_of(kit.read_liberty(path), path)


def group_pins(group_text: str, cap_unit: tuple[float, str], name: str) -> dict:
    """Pin -> written values in the given unit, of one cell group as the writer gives it."""
    scale, unit = cap_unit
    text = f'library ("{name}") {{\n    capacitive_load_unit ({scale:g}, {unit});\n{group_text}}}\n'
    _, pins = pins_of(kit.read_liberty_text(text, name), name)
    if len(pins) != 1:
        raise ReadbackError(f"{name}: expected one cell group with pins, found {len(pins)}")
    return next(iter(pins.values()))


def pins_of(library, path) -> tuple[float, dict]:
    units = [args for name, args, _ in library.complex if name == "capacitive_load_unit"]
    if len(units) != 1 or len(units[0]) != 2 or units[0][1].lower() not in kit.CAP_SCALE:
        raise ReadbackError(f"{path}: capacitive_load_unit is missing or garbled")
    unit = _float(units[0][0], f"{path} capacitive_load_unit") * kit.CAP_SCALE[units[0][1].lower()]

    pins = {}
    for cell in library.groups:
        if cell.name != "cell":
            continue
        for pin in cell.groups:
            if pin.name != "pin":
                continue
            direction = pin.attributes.get("direction", ("",))[0]
            if direction != "input" and "three_state" not in pin.attributes:
                continue
            where = f"{path}:{pin.line} {cell.args[0]} {pin.args[0]}"
            entry = {}
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key not in pin.attributes:
                    raise ReadbackError(f"{where}: {key} is missing")
                entry[key] = _float(pin.attributes[key][0], f"{where} {key}")
            for edge in EDGES:
                ranges = [args for name, args, _ in pin.complex if name == f"{edge}_capacitance_range"]
                if len(ranges) != 1 or len(ranges[0]) != 2:
                    raise ReadbackError(f"{where}: {edge}_capacitance_range is missing or garbled")
                entry[f"{edge}_capacitance_range"] = [_float(value, f"{where} range") for value in ranges[0]]
            pins.setdefault(cell.args[0], {})[pin.args[0]] = entry
    return unit, pins


def expected_values(measurement: dict) -> dict:
    """Recompute each pin's figures from the raw records: the greatest free threshold value at the
    written slew over every side state, and the least and greatest over the grid for that state."""
    index = index_records(measurement["records"])
    slew = measurement["written_slew_ns"]
    expected = {}
    for pin in sorted({record["pin"] for record in measurement["records"]}):
        entry = {}
        for edge in EDGES:
            free = [
                record for record in measurement["records"]
                if record["pin"] == pin and record["edge"] == edge and record["mode"] == "free" and record["slew_ns"] == slew
            ]
            if not free:
                raise ReadbackError(f"{measurement['cell']} {pin} {edge}: no free record at {slew} ns")
            greatest = max(record["threshold_ff"] for record in free)
            state = measurement["written_states"][f"{pin}/{edge}"]
            written = lookup(index, pin, edge, state, "free", slew)["threshold_ff"]
            if written != greatest:
                raise ReadbackError(
                    f"{measurement['cell']} {pin} {edge}: the written state gives {written:.4f} fF, "
                    f"but another state gives {greatest:.4f} fF"
                )
            grid = [lookup(index, pin, edge, state, "free", grid_slew)["threshold_ff"] for grid_slew in measurement["slew_grid_ns"]]
            entry[f"{edge}_capacitance"] = written
            entry[f"{edge}_capacitance_range"] = [min(grid), max(grid)]
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        expected[pin] = entry
    return expected


def pin_problems(cell: str, written: dict, measurement: dict, unit: float, where) -> list[str]:
    """Every figure of one cell's pins, as written in the given unit, against its measurement."""
    tolerance = 0.5 * 10 ** -PRINTED_DECIMALS * (1 + 1e-9)
    try:
        expected = expected_values(measurement)
    except (ReadbackError, MeasurementError) as error:
        return [str(error)]
    if set(expected) != set(written):
        return [f"{cell}: pins in {where} {sorted(written)}, measured {sorted(expected)}"]
    problems = []
    for pin, values in expected.items():
        for key, value in values.items():
            ours = written[pin][key]
            pairs = zip(ours, value) if isinstance(value, list) else [(ours, value)]
            for printed, measured in pairs:
                in_unit = measured * 1e-15 / unit
                if abs(printed - in_unit) > tolerance:
                    problems.append(f"{cell} {pin} {key}: {where} holds {printed:.7f}, the free measurement "
                                    f"gives {in_unit:.7f}")
    return problems


def compare(library: Path, measurements: list[dict], left_out: list[str]) -> list[str]:
    unit, written = library_pins(library)
    problems = []
    seen = set()
    for measurement in measurements:
        cell = measurement["cell"]
        if cell in left_out:
            if cell in written:
                problems.append(f"{cell} is left out (by a kit proof, the direct-run proof or a missed arc) but stands in {library}")
            continue
        if cell not in written:
            problems.append(f"{cell} is measured but not in {library}")
            continue
        seen.add(cell)
        problems += pin_problems(cell, written[cell], measurement, unit, "Liberty")
    for cell in set(written) - seen:
        problems.append(f"{cell} is in {library} but has no measurement")
    return problems


def compare_groups(groups: list[Path], measurements: list[dict]) -> list[str]:
    """Every cell group, written or left out of the merged library, against its measurement, so that
    a writer fault is found even where a proof has left its cell out."""
    by_cell = {measurement["cell"]: measurement for measurement in measurements}
    headers = {corner: kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
               for corner in {measurement["corner"] for measurement in measurements}}
    problems = []
    for path in groups:
        cell = Path(path).stem
        if cell not in by_cell:
            problems.append(f"{path} has no measurement")
            continue
        header = headers[by_cell[cell]["corner"]]
        written = group_pins(Path(path).read_text(), header.capacitive_load_unit, str(path))
        problems += pin_problems(cell, written, by_cell[cell], header.cap_unit_farads, f"the cell group {path}")
    missing = sorted(set(by_cell) - {Path(path).stem for path in groups})
    if missing:
        problems.append(f"no cell group of {', '.join(missing)}")
    return problems


AXIS_DECIMALS = 10


def numbers_of(text: str, where: str) -> list[float]:
    return [_float(item, where) for item in text.split(",")]


def library_timing(path: Path) -> dict:
    """cell -> (related pin, pin, timing_type, sense, when) -> sense, sdf_cond and each table's axes and values, as written.
    Delay arcs sit in output pins, constraints in the constrained input's pin."""
    library = kit.read_liberty(path)
    found = {}
    for cell in library.groups:
        if cell.name != "cell":
            continue
        arcs = found.setdefault(cell.args[0], {})
        for pin in cell.groups:
            if pin.name != "pin":
                continue
            for timing in (group for group in pin.groups if group.name == "timing"):
                where = f"{path}:{timing.line} {cell.args[0]} {pin.args[0]}"
                if "related_pin" not in timing.attributes:
                    raise ReadbackError(f"{where}: a timing group has no related_pin")
                kind = timing.attributes.get("timing_type", ("combinational",))[0]
                sense = timing.attributes.get("timing_sense", (None,))[0]
                when = timing.attributes.get("when", (None,))[0]
                key = (timing.attributes["related_pin"][0], pin.args[0], kind, sense, when)
                if key in arcs:
                    raise ReadbackError(f"{where}: two {kind} {sense} groups from {key[0]}"
                                        + (f" when {when}" if when else ""))
                entry = {"timing_sense": sense, "sdf_cond": timing.attributes.get("sdf_cond", (None,))[0],
                         "tables": {}}
                for table in timing.groups:
                    complex_ = {name: args for name, args, _ in table.complex}
                    # only a pulse-width table has one axis
                    one_axis = bool(table.args) and table.args[0].startswith("pincouple_pulse_")
                    needed = ("index_1", "values") if one_axis else ("index_1", "index_2", "values")
                    if any(name not in complex_ for name in needed):
                        raise ReadbackError(f"{where}: {table.name} lacks its index or values")
                    entry["tables"][table.name] = {
                        "index_1": numbers_of(complex_["index_1"][0], where),
                        "index_2": numbers_of(complex_["index_2"][0], where) if "index_2" in complex_ else None,
                        "values": [numbers_of(row, where) for row in complex_["values"]],
                    }
                arcs[key] = entry
    return found


def arc_key(arc: dict) -> tuple:
    """A timing group is named by its related pin, pin, timing_type, sense and when."""
    return (arc["related_pin"], arc_pin(arc), arc["timing_type"], arc["timing_sense"], arc.get("when"))


def group_name(key: tuple) -> str:
    related, pin, kind, sense, when = key
    return f"{related} to {pin} {kind} {sense}" + (f" when {when}" if when else "")


def matched_groups(expected: dict, written: dict) -> tuple[dict, dict]:
    """Pairs of measured and written groups, and the groups found on one side only. Groups are
    matched by related pin, pin, timing_type and when; where each side has one such group, its
    sense is compared rather than matched, so that a sense written wrong is named as such."""
    def by_base(groups):
        found = {}
        for key in groups:
            found.setdefault((key[0], key[1], key[2], key[4]), []).append(key)
        return found

    ours, theirs = by_base(expected), by_base(written)
    pairs, unmatched = {}, {}
    for base in sorted(set(ours) | set(theirs), key=str):
        measured, printed = ours.get(base, []), theirs.get(base, [])
        if len(measured) == 1 and len(printed) == 1:
            pairs[measured[0]] = (expected[measured[0]], written[printed[0]])
            continue
        for key in measured:
            if key in printed:
                pairs[key] = (expected[key], written[key])
            else:
                unmatched[key] = "measured but not in the library"
        for key in printed:
            if key not in measured:
                unmatched[key] = "in the library but not measured"
    return pairs, unmatched


def compare_timing(library: Path, results: list[dict], left_out: list[str], listed: LeftOut | None = None) -> list[str]:
    """Every table of every written cell equals the arc result it stands for to the printed precision.
    The timing groups that listed names must be absent, and every other measured group present."""
    listed = listed or LeftOut({})
    written = library_timing(library)
    value_tolerance = 0.5 * 10 ** -PRINTED_DECIMALS * (1 + 1e-9)
    axis_tolerance = 0.5 * 10 ** -AXIS_DECIMALS * (1 + 1e-9)
    problems = []
    for result in results:
        cell = result["cell"]
        if cell in left_out:
            continue
        if not characterised(result):
            problems.append(f"{cell} is not left out, but its arcs were not characterised")
            continue
        if cell not in written:
            problems.append(f"{cell} has arc results but is not in {library}")
            continue
        keys = [arc_key(arc) for arc in result["arcs"]]
        if len(set(keys)) != len(keys):
            problems.append(f"{cell}: two arc results name the same timing group")

        # groups on the left-out list
        expected = {key: arc for key, arc in zip(keys, result["arcs"]) if not listed.group_left_out(cell, key[1], key[0])}
        groups = {}
        for key, group in written[cell].items():
            row = listed.group_row(cell, key[1], key[0])
            if row is None:
                groups[key] = group
            else:
                problems.append(f"{cell} {group_name(key)}: written, but the left-out list leaves out {row}")
        for name in listed.group_rows(cell):
            if all(listed.group_row(cell, key[1], key[0]) != name for key in keys):
                problems.append(f"{name} is on the left-out list but names no measured timing group")

        pairs, unmatched = matched_groups(expected, groups)
        for key in unmatched:
            problems.append(f"{cell} {group_name(key)}: {unmatched[key]}")
        for key, (arc, ours) in pairs.items():
            name = f"{cell} {group_name(key)}"
            if ours["timing_sense"] != arc["timing_sense"]:
                problems.append(f"{name}: timing_sense {ours['timing_sense']} in Liberty, {arc['timing_sense']} measured")
            if ours["sdf_cond"] != arc.get("sdf_cond"):
                problems.append(f"{name}: sdf_cond {ours['sdf_cond']}, measured {arc.get('sdf_cond')}")
            if set(ours["tables"]) != set(arc["tables"]):
                problems.append(f"{name}: tables {sorted(ours['tables'])}, expected {sorted(arc['tables'])}")
                continue
            for table, rows in arc["tables"].items():
                printed = ours["tables"][table]
                for axis in ("index_1", "index_2"):
                    if (printed[axis] is None) != (arc[axis] is None):
                        problems.append(f"{name} {table}: {axis} is written where none was measured, or missing")
                    elif printed[axis] is not None and (len(printed[axis]) != len(arc[axis]) or any(
                            abs(a - b) > axis_tolerance for a, b in zip(printed[axis], arc[axis]))):
                        problems.append(f"{name} {table}: {axis} differs from the measured axis")
                if arc["index_2"] is None:
                    rows = [rows]
                if [len(row) for row in printed["values"]] != [len(row) for row in rows]:
                    problems.append(f"{name} {table}: values of another shape than the measured table")
                    continue
                for i, (printed_row, row) in enumerate(zip(printed["values"], rows)):
                    for j, (a, b) in enumerate(zip(printed_row, row)):
                        if abs(a - b) > value_tolerance:
                            problems.append(f"{name} {table} [{i}][{j}]: Liberty holds {a:.7f}, measured {b:.7f}")
    return problems


def left_out_cells(proof: dict, timing_proof: dict, results: list[dict], listed: LeftOut | None = None,
                   direct_proof: dict | None = None) -> list[str]:
    """The cells that merge leaves out: those either kit proof leaves out, those that the direct-run
    proof leaves out or did not run on, those with an arc that misses the check between grid points,
    and those the left-out list names whole. A group row leaves its cell in."""
    left_out = set(proof["left_out"]) | set(timing_proof["left_out"]) | set(listed.cells if listed else ())
    if direct_proof is not None:
        left_out |= set(direct_proof["left_out"]) | set(direct_proof["not_proved"])
    left_out |= {result["cell"] for result in results if arcs_missing(result)}
    return sorted(left_out)


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple readback")
    parser.add_argument("library", type=Path)
    parser.add_argument("measurements", type=Path, nargs="+")
    parser.add_argument("--proof", type=Path, required=True)
    parser.add_argument("--timing-proof", type=Path, required=True)
    parser.add_argument("--direct-proof", type=Path, required=True)
    parser.add_argument("--arcs", type=Path, nargs="+", required=True)
    parser.add_argument("--left-out", type=Path, required=True)
    parser.add_argument("--groups", type=Path, nargs="+", required=True,
                        help="every cell group, written or not (build/lib/COLUMN/CORNER/cells)")
    options = parser.parse_args(argv)
    try:
        measurements = [json.loads(path.read_text()) for path in options.measurements]
        results = [json.loads(path.read_text()) for path in options.arcs]
        proof = json.loads(options.proof.read_text())
        listed = read_left_out(options.left_out, proof["column"])
        direct_proof = json.loads(options.direct_proof.read_text())
        if direct_proof["column"] != proof["column"]:
            raise ReadbackError(f"{options.direct_proof} is the proof of column {direct_proof['column']}")
        left_out = left_out_cells(proof, json.loads(options.timing_proof.read_text()), results, listed, direct_proof)
        problems = compare(options.library, measurements, left_out)
        problems += compare_groups(options.groups, measurements)
        problems += compare_timing(options.library, results, left_out, listed)
    except (OSError, ValueError, KeyError, kit.KitError, ReadbackError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"readback: {problem}", file=sys.stderr)
    if problems:
        print(f"readback: FAIL, {len(problems)} figures of {options.library} differ from the measurements")
        return 1
    print(f"readback: {options.library} agrees with {len(measurements)} measurement and {len(results)} arc files")
    return 0
