"""Written pin capacitance against the direct runs' C_eq: the gate, its pending check and the reference data."""

import argparse
import re
import sys
from pathlib import Path

from pincouple import cli, kit, pending
from pincouple.liberty import readback, writer
from pincouple.pincap import direct
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import EDGES, MeasurementError
from pincouple.pincap.summary import summarize


def written_values(measurement: dict) -> dict:
    """Pin -> edge -> the value and range that the Liberty writer prints for the cell, in fF."""
    header = kit.read_header(kit.shipped_liberty(CORNERS[measurement["corner"]]["liberty"]))
    text = writer.cell_group(measurement, header.cap_unit_farads)
    pins = readback.group_pins(text, header.capacitive_load_unit, kit.short_name(measurement["cell"]))
    scale = header.cap_unit_farads * 1e15
    return {pin: {edge: {"value_ff": entry[f"{edge}_capacitance"] * scale,
                         "range_ff": [bound * scale for bound in entry[f"{edge}_capacitance_range"]]}
                  for edge in EDGES}
            for pin, entry in pins.items()}


def relative(value: float | None, reference: float) -> float | None:
    return None if value is None else (value - reference) / reference


def judged_case(case: dict, written: dict, grid: dict | None) -> dict:
    """One case with the written value's error against C_eq and, for reference data, the errors
    of the slew curve read at the pin's edge and of the range's bounds."""
    row = dict(case)
    if case["pin"] not in written:
        raise direct.ProofError(f"the written cell group has no pin {case['pin']}")
    values = written[case["pin"]][case["edge"]]
    row["written_ff"] = values["value_ff"]
    if case["status"] != "proved":
        row.update(error_ff=None, error_pct=None, limit_ff=None, passes=False)
        return row
    ceq = case["ceq_ff"]
    if not ceq > 0:
        raise direct.ProofError(f"{case['pin']} {case['edge']} {case['driver']}: C_eq is {ceq}")
    error = values["value_ff"] - ceq
    row.update(error_ff=error, error_pct=100 * error / ceq, limit_ff=direct.error_limit_ff(ceq),
               passes=direct.meets(error, ceq))
    if grid is not None:
        curve = direct.curve_at(grid, case["edge_ns"])
        low, high = values["range_ff"]
        row.update(curve_ff=curve, curve_error_pct=None if curve is None else 100 * relative(curve, ceq),
                   low_error_pct=100 * relative(low, ceq), high_error_pct=100 * relative(high, ceq))
    return row


def judge_cell(result: dict, measurement: dict, reference: bool) -> dict:
    if (result["cell"], result["column"]) != (measurement["cell"], measurement["column"]):
        raise direct.ProofError(f"the proof of {result['cell']} ({result['column']}) was given with the measurement "
                                f"of {measurement['cell']} ({measurement['column']})")
    if not result["proved"]:
        return {"proved": False, "left_out_by": result["left_out_by"], "cases": []}
    if not result["cases"]:
        raise direct.ProofError(f"{result['cell']} ({result['column']}) is proved with no case")
    written = written_values(measurement)
    pins = summarize(measurement)["pins"] if reference else None
    cases = []
    for case in result["cases"]:
        grid = None
        if reference:
            grid = {float(slew): entry["free_ff"] for slew, entry in pins[case["pin"]][case["edge"]]["grid"].items()}
        cases.append(judged_case(case, written, grid))
    roles = direct.FIXED_DRIVERS if reference else ("weak", "strong")
    expected = sorted((pin, edge, role) for pin in written for edge in EDGES for role in roles)
    if sorted((case["pin"], case["edge"], case["role"] if not reference else case["driver"]) for case in cases) != expected:
        raise direct.ProofError(f"{result['cell']} ({result['column']}): the proof's pins, edges and drivers differ "
                                f"from the written pins with the drivers {', '.join(roles)}")
    misses = [case for case in cases if not case["passes"]]
    return {"proved": True, "passes": not misses, "cases": cases, "misses": len(misses),
            "worst": direct.worst_case(cases), "tally": result["tally"]}


def phrase(case: dict) -> str:
    """How a pending row names a case that misses: pin, edge, driver and error."""
    if case["status"] != "proved":
        return f"{case['pin']} {case['edge']} with {case['driver']} ({case['role']}) not proved"
    return f"{case['pin']} {case['edge']} with {case['driver']} ({case['role']}) {case['error_pct']:+.1f}%"


def proof(results: list[dict], measurements: list[dict], column: str, reference: bool = False) -> dict:
    by_cell = {measurement["cell"]: measurement for measurement in measurements}
    if len(by_cell) != len(measurements):
        raise direct.ProofError("two measurements of one cell")
    cells = {}
    for result in results:
        if result["column"] != column:
            raise direct.ProofError(f"the proof of {result['cell']} is of column {result['column']}, not {column}")
        if result["cell"] not in by_cell:
            raise direct.ProofError(f"no measurement of {result['cell']} was given")
        if result["cell"] in cells:
            raise direct.ProofError(f"two proofs of {result['cell']}")
        cells[result["cell"]] = judge_cell(result, by_cell[result["cell"]], reference)
    if set(cells) != set(by_cell):
        raise direct.ProofError(f"measured cells {sorted(by_cell)} but proofs of {sorted(cells)}")
    every = [case for entry in cells.values() for case in entry["cases"]]
    roles = sorted({case["role"] for case in every})
    return {
        "generator": "python -m pincouple directproof" + (" --reference" if reference else ""),
        "column": column,
        "reference": reference,
        "cells": cells,
        "written": sorted(cell for cell, entry in cells.items() if entry["proved"] and entry["passes"]),
        "left_out": sorted(cell for cell, entry in cells.items() if entry["proved"] and not entry["passes"]),
        "not_proved": sorted(cell for cell, entry in cells.items() if not entry["proved"]),
        "by_role": {role: {"cases": len([case for case in every if case["role"] == role]),
                           "misses": len([case for case in every if case["role"] == role and not case["passes"]]),
                           "worst": direct.worst_case([case for case in every if case["role"] == role])}
                    for role in roles},
    }


def named(words: str, reason: str) -> bool:
    """Whether a row's reason holds the words whole, so that "D rise" is not found in "SCD rise"."""
    return re.search(r"(?<![A-Za-z0-9_])" + re.escape(words) + r"(?![0-9])", reason) is not None


def gate_problems(result: dict, rows: list) -> list[str]:
    """Every cell that the proof leaves out must stand on pending under its present key, with a row
    that names its worst case."""
    reasons = {row.key: row.reason for row in rows}
    problems = []
    for cell in result["left_out"]:
        worst = result["cells"][cell]["worst"]
        key = f"pincouple-{result['column']}:liberty:{cell}/tt/present"
        if key not in reasons:
            problems.append(f"{cell} ({result['column']}) misses the direct-run proof ({phrase(worst)}), and "
                            f"signoff/pending has no row {key}")
        elif not named(phrase(worst), reasons[key]):
            problems.append(f"{cell} ({result['column']}) misses the direct-run proof, and its pending row does "
                            f"not name the worst case as '{phrase(worst)}'")
    return problems


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple directproof")
    parser.add_argument("results", type=Path, nargs="+")
    parser.add_argument("--measurements", type=Path, nargs="+", required=True)
    parser.add_argument("--column", required=True, choices=cli.COLUMNS)
    parser.add_argument("--reference", action="store_true", help="fixed-driver results, reported and not gated")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        results = [cli.read_json(path, direct.ProofError, "direct-run proof") for path in options.results]
        measurements = [cli.read_json(path, direct.ProofError, "measurement") for path in options.measurements]
        result = proof(results, measurements, options.column, options.reference)
    except (MeasurementError, readback.ReadbackError, kit.KitError, KeyError, TypeError, ValueError) as error:
        print(f"directproof: {error}", file=sys.stderr)
        return 1
    cli.write_json(options.out, result)
    for role, entry in result["by_role"].items():
        worst = entry["worst"]
        print(f"directproof: {options.column} {role}: {entry['misses']} of {entry['cases']} cases miss"
              + (f", worst {kit.short_name(next(cell for cell, found in result['cells'].items() if worst in found['cases']))} "
                 f"{phrase(worst)}" if worst else ""))
    if not options.reference:
        for cell in result["left_out"]:
            entry = result["cells"][cell]
            print(f"directproof: {cell} ({options.column}) is left out, {entry['misses']} of {len(entry['cases'])} "
                  f"cases miss, worst {phrase(entry['worst'])}")
    return 0


def main_gate(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple directgate")
    parser.add_argument("proofs", type=Path, nargs="+")
    parser.add_argument("--pending", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        rows = pending.read_pending(options.pending)
        problems = []
        for path in options.proofs:
            result = cli.read_json(path, direct.ProofError, "direct-run proof")
            if result.get("reference") is not False:
                raise direct.ProofError(f"{path} is not a gated direct-run proof")
            problems += gate_problems(result, rows)
    except (MeasurementError, pending.PendingError, KeyError, TypeError) as error:
        print(f"direct: FAIL, {error}")
        return 1
    for problem in problems:
        print(f"direct: {problem}")
    if problems:
        print(f"direct: FAIL, {len(problems)} cells miss the direct-run proof with no pending row that names them")
        return 1
    print(f"direct: every cell that the direct-run proof leaves out stands on pending ({len(options.proofs)} columns)")
    return 0
