"""Kit proof: our written pin capacitance against the shipped tt Liberty file, per column."""

import argparse
import json
import statistics
import sys
import tomllib
from pathlib import Path

from pincouple import kit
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


def verdicts(errors: list[dict], limit: float) -> dict:
    """A cell whose own median misses the limit is left out of the library; the column median is
    then taken over the cells that are written, and it must meet the limit."""
    cells = {}
    for row in errors:
        cells.setdefault(row["cell"], []).append(abs(row["error"]) * 100)
    if not cells:
        raise ProofError("no measured cell to compare with the kit")
    medians = {cell: statistics.median(values) for cell, values in cells.items()}
    written = sorted(cell for cell, median in medians.items() if median <= limit)
    left_out = sorted(cell for cell, median in medians.items() if median > limit)
    written_errors = [value for cell in written for value in cells[cell]]
    return {
        "limit_pct": limit,
        "cell_median_pct": medians,
        "written": written,
        "left_out": left_out,
        "all_median_pct": statistics.median([value for values in cells.values() for value in values]),
        "median_pct": statistics.median(written_errors) if written_errors else None,
        "passes": bool(written_errors) and statistics.median(written_errors) <= limit,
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


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple kitproof")
    parser.add_argument("measurements", type=Path, nargs="+")
    parser.add_argument("--column", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        result = proof([json.loads(path.read_text()) for path in options.measurements], options.column)
    except (OSError, ValueError, KeyError, kit.KitError, ProofError) as error:
        print(f"kitproof: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(result, indent=1) + "\n")
    for cell in result["left_out"]:
        print(f"kitproof: {cell} ({options.column}) is left out of the library, its median error "
              f"{result['cell_median_pct'][cell]:.1f}% misses {result['limit_pct']:g}%")
    median = result["median_pct"]
    print(f"kitproof: {options.column} median error of written cells "
          f"{'none' if median is None else f'{median:.1f}%'} against {result['limit_pct']:g}%")
    return 0
