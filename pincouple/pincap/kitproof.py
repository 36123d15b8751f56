"""Kit proof: our written pin capacitance against the shipped tt Liberty file, per column."""

import argparse
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pincouple import cli, kit
from pincouple.pincap.measure import CORNERS, EDGES
from pincouple.pincap.summary import summarize

LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "pincouple.limits.toml"


class ProofError(RuntimeError):
    pass


def limit_pct(column: str, limits_file: Path = LIMITS_FILE) -> float:
    """The specification's median limit for a column, as the locked limits file gives it."""
    try:
        limits = tomllib.loads(Path(limits_file).read_text())["limits"]
        return float(limits[f"reference_{column}_pct"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ProofError(f"no reference_{column}_pct in {limits_file}: {error}") from None


def kit_errors(measurement: dict, kit_caps: dict, cap_unit_farads: float) -> list[dict]:
    rows = []
    pins = summarize(measurement)["pins"]
    if set(pins) != set(kit_caps):
        raise ProofError(f"{measurement['cell']}: measured pins {sorted(pins)}, kit pins {sorted(kit_caps)}")
    for pin in sorted(pins):
        for edge in EDGES:
            ours = pins[pin][edge]["value_ff"]
            theirs = kit_caps[pin][f"{edge}_capacitance"] * cap_unit_farads * 1e15
            if theirs <= 0:
                raise ProofError(f"{measurement['cell']} {pin}: the kit gives {theirs} fF")
            rows.append({"cell": measurement["cell"], "pin": pin, "edge": edge, "ours_ff": ours, "kit_ff": theirs,
                         "error": (ours - theirs) / theirs})
    return rows


@dataclass
class CellSplit:
    cells: dict
    written: list
    left_out: list
    column: object
    passes: bool


def split_cells(rows: list[dict], figure, meets) -> CellSplit:
    """Rows grouped by cell in the order met. figure turns a group of rows into a cell's figures and
    meets says whether figures meet the limit. A cell that misses is left out, and the column's
    figures are taken over the rows of the cells written (None when there are none)."""
    by_cell: dict[str, list[dict]] = {}
    for row in rows:
        by_cell.setdefault(row["cell"], []).append(row)
    cells = {cell: figure(members) for cell, members in by_cell.items()}
    written = sorted(cell for cell, figures in cells.items() if meets(figures))
    left_out = sorted(cell for cell in cells if cell not in written)
    kept = [row for cell in written for row in by_cell[cell]]
    column = figure(kept) if kept else None
    return CellSplit(cells, written, left_out, column, column is not None and meets(column))


def median_error_pct(rows: list[dict]) -> float:
    return statistics.median([abs(row["error"]) * 100 for row in rows])


def meets_limit(error_pct: float, limit: float) -> bool:
    """Whether an absolute error in percent meets the limit, unrounded and with no slack."""
    return error_pct <= limit


def verdicts(errors: list[dict], limit: float) -> dict:
    """A cell whose own median misses the limit is left out of the library; the column median is
    then taken over the cells that are written, and it must meet the limit."""
    if not errors:
        raise ProofError("no measured cell to compare with the kit")
    split = split_cells(errors, median_error_pct, lambda median: meets_limit(median, limit))
    return {
        "limit_pct": limit,
        "cell_median_pct": split.cells,
        "written": split.written,
        "left_out": split.left_out,
        "all_median_pct": median_error_pct(errors),
        "median_pct": split.column,
        "passes": split.passes,
    }


def proof(measurements: list[dict], column: str) -> dict:
    corners = {measurement["corner"] for measurement in measurements}
    columns = {measurement["column"] for measurement in measurements}
    if columns != {column} or len(corners) != 1:
        raise ProofError(f"measurements of columns {sorted(columns)} and corners {sorted(corners)}, expected {column} at one corner")
    corner = corners.pop()
    header = kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
    errors = []
    for measurement in measurements:
        kit_caps = kit.kit_pin_caps(measurement["cell"], CORNERS[corner]["liberty"])
        errors += kit_errors(measurement, kit_caps, header.cap_unit_farads)
    result = verdicts(errors, limit_pct(column))
    result.update({"generator": "python -m pincouple kitproof", "column": column, "corner": corner, "errors": errors})
    return result


def cell_verdict(measurement: dict, column: str) -> dict:
    """The column proof's verdict on one cell, from that cell's measurement alone. A cell is left
    out by its own median, so the proof of the cell by itself gives the same verdict."""
    result = proof([measurement], column)
    cell = measurement["cell"]
    return {"cell": cell, "median_pct": result["cell_median_pct"][cell], "limit_pct": result["limit_pct"],
            "passes": cell in result["written"]}


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple kitproof")
    parser.add_argument("measurements", type=Path, nargs="+")
    parser.add_argument("--column", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        result = proof([cli.read_json(path, ProofError, "measurement") for path in options.measurements], options.column)
        cli.write_json(options.out, result)
    except (OSError, ValueError, KeyError, kit.KitError, ProofError) as error:
        print(f"kitproof: {error}", file=sys.stderr)
        return 1
    for cell in result["left_out"]:
        print(f"kitproof: {cell} ({options.column}) is left out of the library, its median error "
              f"{result['cell_median_pct'][cell]:.1f}% misses {result['limit_pct']:g}%")
    median = result["median_pct"]
    print(f"kitproof: {options.column} median error of written cells "
          f"{'none' if median is None else f'{median:.1f}%'} against {result['limit_pct']:g}%")
    return 0
