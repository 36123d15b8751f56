"""Kit proof of the delay and transition tables: our values against the shipped tt tables, per column."""

import argparse
import math
import statistics
import sys
from pathlib import Path

from pincouple import cli, kit
from pincouple.liberty.writer import characterised
from pincouple.pincap.kitproof import LIMITS_FILE, ProofError, limit_pct, split_cells
from pincouple.pincap.measure import CORNERS
from pincouple.timing.kittables import kit_timing

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
WORST_POINTS = 5

# A hand value set exactly at the limit (ours 1.1 against 1.0 for 10%) comes
# out a few ulp above it in floating point, so medians are compared with this slack.
LIMIT_SLACK_PCT = 1e-9


def within_limit(median_pct: float, limit: float) -> bool:
    return median_pct <= limit + LIMIT_SLACK_PCT


def read_results(paths) -> list[dict]:
    results = []
    for path in paths:
        result = cli.read_json(path, ProofError, "arcs result")
        missing = [key for key in ("cell", "column", "corner", "time_unit", "load_unit", "arcs") if key not in result]
        if missing:
            raise ProofError(f"{path} lacks {', '.join(missing)}")
        results.append(result)
    return results


def arc_name(arc: dict) -> str:
    if arc.get("output") is None:
        return f"{arc['related_pin']} to {arc['constrained']} {arc['timing_type']}"
    if arc["timing_type"] == "combinational":
        return f"{arc['related_pin']} to {arc['output']}"
    return f"{arc['related_pin']} to {arc['output']} {arc['timing_type']}"


def position(axis: list, value: float, where: str) -> int:
    """Index of exactly this axis value; our axes hold every kit point unchanged."""
    for index, point in enumerate(axis):
        if point == value:
            return index
    raise ProofError(f"{where}: the kit's point {value:g} is not on our axis")


def pointwise_max(groups: list[dict], where: str) -> dict:
    """Our groups of one related pin, output, timing_type and sense as one arc: each table the
    largest value over the groups at each point, as OpenSTA takes the worst delay and the worst slew
    over groups with when when no case is set. A single group is returned as it is."""
    if not groups:
        raise ProofError(f"{where}: no group to compare")
    if len(groups) == 1:
        return groups[0]
    first = groups[0]
    for group in groups[1:]:
        if (group["index_1"], group["index_2"]) != (first["index_1"], first["index_2"]):
            raise ProofError(f"{where}: our groups have different axes")
        if set(group["tables"]) != set(first["tables"]):
            raise ProofError(f"{where}: our groups hold different tables ({sorted(group['tables'])} against "
                             f"{sorted(first['tables'])})")
    tables = {}
    for name in first["tables"]:
        stacked = [group["tables"][name] for group in groups]
        tables[name] = [[max(values[i][j] for values in stacked) for j in range(len(stacked[0][i]))]
                        for i in range(len(stacked[0]))]
    merged = {key: value for key, value in first.items() if key not in ("when", "sdf_cond", "state")}
    merged["tables"] = tables
    merged["groups"] = len(groups)
    return merged


def kit_group(groups, cell: str, arc: dict):
    """The kit's timing group of the same related pin, output, timing_type and sense. The kit writes
    a non-unate combinational arc as a positive_unate and a negative_unate group, and so do we."""
    where = f"{kit.short_name(cell)} {arc_name(arc)} {arc.get('timing_sense')}"
    found = [group for group in groups if group.pin == arc["output"] and group.related_pin == arc["related_pin"]
             and group.timing_type == arc["timing_type"]]
    if not found:
        raise ProofError(f"{where}: the kit has no {arc['timing_type']} timing group for this arc")
    same = [group for group in found if group.timing_sense == arc.get("timing_sense")]
    if len(same) != 1:
        senses = ", ".join(str(group.timing_sense) for group in found)
        raise ProofError(f"{where}: the kit writes this arc as {len(found)} timing groups ({senses}), "
                         f"{len(same)} of them {arc.get('timing_sense')}")
    return same[0]


def arc_errors(cell: str, arc: dict, group) -> tuple[list[dict], list[dict]]:
    """Rows of the median for every table the arc writes, and the kit points left out of it: those
    whose value is not positive (ebufn_4's disable cell_fall), where a relative error has no meaning,
    and loads below the output's own capacitance, which our axis cannot hold (ebufn_4's Z)."""
    where = f"{kit.short_name(cell)} {arc_name(arc)}"
    index_1, index_2 = arc["index_1"], arc["index_2"]
    rows, skipped = [], []
    written = [table for table in KINDS if table in arc["tables"]]
    if not written or set(arc["tables"]) - set(KINDS):
        raise ProofError(f"{where}: our result holds tables {sorted(arc['tables'])}")
    for table in written:
        if table not in group.tables:
            raise ProofError(f"{where}: the kit has no {table} table (line {group.line})")
        ours = arc["tables"][table]
        if len(ours) != len(index_1) or any(len(row) != len(index_2) for row in ours):
            raise ProofError(f"{where}: our {table} table does not fit its {len(index_1)}x{len(index_2)} axes")
        shipped = group.tables[table]
        if arc["timing_type"] == "three_state_disable" and KINDS[table] == "transition" and not shipped.index_1:
            # the kit writes a scalar here, so there is no point to compare
            skipped.append({"cell": cell, "related_pin": arc["related_pin"], "output": arc["output"],
                            "timing_type": arc["timing_type"], "table": table, "slew_ns": None, "load_pf": None,
                            "kit_ns": shipped.values[0][0], "reason": "the kit's table is a scalar"})
            continue
        if not shipped.index_1 or not shipped.index_2:
            raise ProofError(f"{where}: the kit's {table} table (line {shipped.line}) is not two-dimensional")

        below = arc.get("below_own_pf", [])
        for kit_i, slew in enumerate(shipped.index_1):
            i = position(index_1, slew, f"{where} {table} index_1")
            for kit_j, load in enumerate(shipped.index_2):
                theirs = shipped.values[kit_i][kit_j]
                if load in below:
                    skipped.append({"cell": cell, "related_pin": arc["related_pin"], "output": arc["output"],
                                    "timing_type": arc["timing_type"], "table": table, "slew_ns": slew,
                                    "load_pf": load, "kit_ns": theirs,
                                    "reason": f"below {arc['output']}'s own capacitance"})
                    continue
                j = position(index_2, load, f"{where} {table} index_2")
                value = ours[i][j]
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ProofError(f"{where} {table} at {slew:g} ns, {load:g} pF: our value is {value!r}")
                row = {
                    "cell": cell, "related_pin": arc["related_pin"], "output": arc["output"],
                    "timing_type": arc["timing_type"], "timing_sense": arc.get("timing_sense"),
                    "groups": arc.get("groups", 1), "table": table,
                    "kind": KINDS[table], "slew_index": kit_i, "load_index": kit_j, "slew_ns": slew, "load_pf": load,
                    "ours_ns": value, "kit_ns": theirs,
                }
                if theirs <= 0:
                    if arc["timing_type"] != "three_state_disable":
                        raise ProofError(f"{where} {table} at {slew:g} ns, {load:g} pF: the kit gives {theirs:g} ns")
                    skipped.append({**row, "reason": "the kit's value is not positive"})
                    continue
                rows.append({**row, "error": (value - theirs) / theirs})
    return rows, skipped


def constraint_rows(cell: str, arc: dict, groups) -> list[dict]:
    """Our constraint values beside the kit's at every kit point, in ps; reported, not in the median,
    because a setup or hold time can be zero or negative."""
    where = f"{kit.short_name(cell)} {arc_name(arc)}"
    found = [group for group in groups if group.pin == arc["constrained"] and group.related_pin == arc["related_pin"]
             and group.timing_type == arc["timing_type"]]
    if len(found) != 1:
        raise ProofError(f"{where}: the kit has {len(found)} timing groups for this constraint")
    rows = []
    for table, ours in arc["tables"].items():
        if table not in found[0].tables:
            raise ProofError(f"{where}: the kit has no {table} table (line {found[0].line})")
        shipped = found[0].tables[table]
        two_axes = arc["index_2"] is not None
        for kit_i, related in enumerate(shipped.index_1):
            i = position(arc["index_1"], related, f"{where} {table} index_1")
            points = enumerate(shipped.index_2) if two_axes else [(None, None)]
            for kit_j, constrained in points:
                j = None if kit_j is None else position(arc["index_2"], constrained, f"{where} {table} index_2")
                theirs = shipped.values[kit_i][kit_j] if two_axes else shipped.values[0][kit_i]
                value = ours[i][j] if two_axes else ours[i]
                rows.append({"cell": cell, "related_pin": arc["related_pin"], "constrained": arc["constrained"],
                             "timing_type": arc["timing_type"], "table": table, "related_ns": related,
                             "constrained_ns": constrained, "ours_ns": value, "kit_ns": theirs,
                             "difference_ps": (value - theirs) * 1e3})
    return rows


def cell_errors(result: dict, kit_path: Path) -> tuple[list[dict], list[dict], list[dict]]:
    """Median rows, kit points left out of the median, and constraint rows of one cell."""
    cell = result["cell"]
    groups = kit_timing(cell, path=kit_path)
    if not result["arcs"]:
        raise ProofError(f"{kit.short_name(cell)}: the result holds no arcs")

    named = [(arc["related_pin"], arc.get("output") or arc.get("constrained"), arc["timing_type"],
              arc.get("timing_sense"), arc.get("when")) for arc in result["arcs"]]
    if len(set(named)) != len(named):
        raise ProofError(f"{kit.short_name(cell)}: a timing group is given twice")
    keys = {key[:3] for key in named}
    senses = {key[:4] for key in named}
    for group in groups:
        if group.timing_type != "combinational":
            continue
        if (group.related_pin, group.pin, "combinational") not in keys:
            raise ProofError(f"{kit.short_name(cell)}: the kit's arc {group.related_pin} to {group.pin} "
                             "is missing from our result")
        if (group.related_pin, group.pin, "combinational", group.timing_sense) not in senses:
            raise ProofError(f"{kit.short_name(cell)}: the kit's {group.timing_sense} group of {group.related_pin} "
                             f"to {group.pin} has no group of ours")

    rows, skipped, constraints = [], [], []
    bundles: dict[tuple, list[dict]] = {}
    for arc in result["arcs"]:
        if arc.get("output") is None:
            constraints += constraint_rows(cell, arc, groups)
            continue
        bundles.setdefault((arc["related_pin"], arc["output"], arc["timing_type"], arc.get("timing_sense")), []).append(arc)
    for members in bundles.values():
        arc = pointwise_max(members, f"{kit.short_name(cell)} {arc_name(members[0])}")
        found, left = arc_errors(cell, arc, kit_group(groups, cell, arc))
        rows += found
        skipped += left
    return rows, skipped, constraints


def medians(rows: list[dict]) -> dict:
    """Median absolute errors in percent over delays, transitions and both."""
    figures = {}
    for name, kinds in (("delay", {"delay"}), ("transition", {"transition"}), ("both", {"delay", "transition"})):
        values = [abs(row["error"]) * 100 for row in rows if row["kind"] in kinds]
        figures[f"{name}_median_pct"] = statistics.median(values) if values else None
    figures["points"] = len(rows)
    return figures


def departures(rows: list[dict], key: str, axis: str) -> list[dict]:
    """Median signed error in percent along one axis position of the kit's tables (slew rows or load columns)."""
    found = []
    for index in sorted({row[key] for row in rows}):
        members = [row for row in rows if row[key] == index]
        entry = {"index": index, "values": sorted({row[axis] for row in members})}
        for kind in ("delay", "transition"):
            signed = [row["error"] * 100 for row in members if row["kind"] == kind]
            entry[f"{kind}_median_pct"] = statistics.median(signed) if signed else None
        entry["both_median_pct"] = statistics.median(row["error"] * 100 for row in members)
        entry["points"] = len(members)
        found.append(entry)
    return found


def worst(rows: list[dict], count: int = WORST_POINTS) -> list[dict]:
    """The largest absolute errors, largest first; a tie keeps file order."""
    return sorted(rows, key=lambda row: -abs(row["error"]))[:count]


def verdicts(rows: list[dict], limit: float) -> dict:
    """A cell whose own median misses the limit is left out of the library; the column's figures
    are then taken over the cells that are written, and the column median must meet the limit."""
    if not rows:
        raise ProofError("no table value to compare with the kit")
    split = split_cells(rows, medians, lambda figures: within_limit(figures["both_median_pct"], limit))
    return {
        "limit_pct": limit,
        "cells": {cell: dict(figures, passes=cell in split.written) for cell, figures in split.cells.items()},
        "written": split.written,
        "left_out": split.left_out,
        "all_cells_both_median_pct": medians(rows)["both_median_pct"],
        **(split.column or {}),
        "passes": split.passes,
        # where each column departs from the kit is reported over every measured cell
        "slew_rows": departures(rows, "slew_index", "slew_ns"),
        "load_columns": departures(rows, "load_index", "load_pf"),
        "worst": worst(rows),
    }


def proof(results: list[dict], column: str, kit_path: Path | None = None, limits_file: Path = LIMITS_FILE) -> dict:
    columns = {result["column"] for result in results}
    corners = {result["corner"] for result in results}
    if not results or columns != {column} or len(corners) != 1:
        raise ProofError(f"arc results of columns {sorted(columns)} and corners {sorted(corners)}, "
                         f"expected {column} at one corner")
    corner = corners.pop()
    if corner not in CORNERS:
        raise ProofError(f"unknown corner {corner}")
    names = [result["cell"] for result in results]
    if len(set(names)) != len(names):
        raise ProofError(f"a cell is given twice: {sorted(names)}")

    kit_path = Path(kit_path) if kit_path is not None else kit.shipped_liberty(CORNERS[corner]["liberty"])
    header = kit.read_header(kit_path)
    if header.time_unit_seconds != 1e-9 or header.cap_unit_farads != 1e-12:
        raise ProofError(f"{kit_path}: tables are compared in ns and pF, the kit gives {header.time_unit} "
                         f"and {header.capacitive_load_unit}")
    for result in results:
        if (result["time_unit"], result["load_unit"].lower()) != ("1ns", "pf"):
            raise ProofError(f"{kit.short_name(result['cell'])}: our tables are in {result['time_unit']} and "
                             f"{result['load_unit']}, the comparison needs 1ns and pf")

    # make test characterises no arc of a cell that its pin capacitance leaves out
    not_characterised = {result["cell"]: result["left_out_by"] for result in results if not characterised(result)}
    results = [result for result in results if result["cell"] not in not_characterised]
    if not results:
        raise ProofError(f"no cell of the {column} column has characterised arcs")

    errors, skipped, constraints = [], [], []
    for result in results:
        found, left, constraint = cell_errors(result, kit_path)
        errors += found
        skipped += left
        constraints += constraint
    verdict = verdicts(errors, limit_pct(column, limits_file))
    return {"generator": "python -m pincouple timingproof", "column": column, "corner": corner, **verdict,
            "not_characterised": not_characterised, "errors": errors, "not_positive_in_kit": skipped,
            "constraints": constraints}


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple timingproof")
    parser.add_argument("results", type=Path, nargs="+")
    parser.add_argument("--column", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        result = proof(read_results(options.results), options.column)
        cli.write_json(options.out, result)
    except (KeyError, TypeError, IndexError) as error:
        print(f"timingproof: garbled arc result, {type(error).__name__} {error}", file=sys.stderr)
        return 1
    except (kit.KitError, ProofError, ValueError, OSError) as error:
        print(f"timingproof: {error}", file=sys.stderr)
        return 1
    for cell, figures in result["cells"].items():
        print(f"timingproof: {kit.short_name(cell)} {options.column} median error of delays "
              f"{figures['delay_median_pct']:.1f}%, transitions {figures['transition_median_pct']:.1f}%, "
              f"both {figures['both_median_pct']:.1f}%")
    for cell in result["left_out"]:
        print(f"timingproof: {cell} ({options.column}) is left out of the library, its median error "
              f"{result['cells'][cell]['both_median_pct']:.1f}% misses {result['limit_pct']:g}%")
    for cell in result["not_characterised"]:
        print(f"timingproof: {cell} ({options.column}) has no characterised arcs, its pin capacitance leaves it out")
    median = result.get("both_median_pct")
    print(f"timingproof: {options.column} median error of written cells "
          f"{'none' if median is None else f'{median:.1f}%'} against {result['limit_pct']:g}%, "
          f"{'passes' if result['passes'] else 'MISSES'}")
    return 0
