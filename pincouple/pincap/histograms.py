"""Histograms of the kit error of pin capacitance, per column and pin class."""

import argparse
import bisect
import math
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import MaxNLocator

from pincouple import cells, kit
from pincouple.cli import read_json, write_text
from pincouple.pincap.kitproof import median_error_pct, meets_limit
from pincouple.pincap.method import EDGES

# The real errors run from about -48% (plain) to +121% (extracted, ebufn_4 Z), so these edges
# hold both columns in closed bins. The two outer bins are open.
BIN_WIDTH_PCT = 5
BIN_EDGES_PCT = tuple(range(-60, 130 + BIN_WIDTH_PCT, BIN_WIDTH_PCT))
BIN_COUNT = len(BIN_EDGES_PCT) + 1

PROOF_KEYS = ("column", "corner", "limit_pct", "left_out", "errors")
RECORD_KEYS = ("cell", "pin", "edge", "ours_ff", "kit_ff", "error")
NO_PIN = "no pin of this class"
DPI = 72


class HistogramError(RuntimeError):
    pass


# bins

def percent(error: float) -> float:
    # Round off float noise, so that an error of exactly -0.55 lands on the -55% edge
    # and not just below it (-0.55 * 100 is -55.00000000000001). Only the bins and the printed
    # figures use it. The limit count and the median follow the kit proof, which is unrounded.
    return round(100 * error, 9)


def bin_index(value_pct: float) -> int:
    """0 is the open bin below the first edge, BIN_COUNT - 1 the open bin from the last edge up,
    and every other bin holds its lower edge."""
    return bisect.bisect_right(BIN_EDGES_PCT, value_pct)


def bin_label(index: int) -> str:
    if index == 0:
        return f"below {BIN_EDGES_PCT[0]}"
    if index == BIN_COUNT - 1:
        return f"{BIN_EDGES_PCT[-1]} and up"
    return f"{BIN_EDGES_PCT[index - 1]} to {BIN_EDGES_PCT[index]}"


def plot_name(column: str, corner: str) -> str:
    return f"kit_error_{column}_{corner}.png"


# grouping

def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _pin_class(record: dict, where: str) -> tuple[str, str]:
    name, pin = record["cell"], record["pin"]
    if not isinstance(name, str) or not isinstance(pin, str):
        raise HistogramError(f"{where}: cell and pin must be names, got {name!r} and {pin!r}")
    try:
        description = cells.cell(name)
    except (KeyError, kit.KitError):
        raise HistogramError(f"{where}: no cell description for {name}") from None
    if pin not in description.pin_class:
        raise HistogramError(f"{where}: unknown pin {pin} of {kit.short_name(description.name)}")
    return description.name, description.pin_class[pin]


def group(proof: dict) -> dict:
    """Counts and statistics of one column's kit errors for every pin class, with the class's
    records kept in file order."""
    if not isinstance(proof, dict):
        raise HistogramError("the proof is not a JSON object")
    missing = [key for key in PROOF_KEYS if key not in proof]
    if missing:
        raise HistogramError(f"the proof has no {', '.join(missing)}")
    if not _is_number(proof["limit_pct"]) or proof["limit_pct"] <= 0:
        raise HistogramError(f"limit_pct is {proof['limit_pct']!r}, not a positive number")
    if not isinstance(proof["errors"], list):
        raise HistogramError("errors is not a list")

    records = {name: [] for name in cells.PIN_CLASSES}
    seen = set()
    for number, record in enumerate(proof["errors"]):
        where = f"error record {number}"
        if not isinstance(record, dict):
            raise HistogramError(f"{where} is not a JSON object")
        missing = [key for key in RECORD_KEYS if key not in record]
        if missing:
            raise HistogramError(f"{where} has no {', '.join(missing)}")
        where += f" ({record['cell']} {record['pin']} {record['edge']})"
        cell_name, pin_class = _pin_class(record, where)
        if record["edge"] not in EDGES:
            raise HistogramError(f"{where}: the edge must be one of {', '.join(EDGES)}")
        if not _is_number(record["error"]):
            raise HistogramError(f"{where}: the error is {record['error']!r}, not a number")
        key = (cell_name, record["pin"], record["edge"])
        if key in seen:
            raise HistogramError(f"{where} is listed twice")
        seen.add(key)
        records[pin_class].append({**record, "cell": cell_name})

    limit = float(proof["limit_pct"])
    classes = {}
    for name, members in records.items():
        counts = {edge: [0] * BIN_COUNT for edge in EDGES}
        for record in members:
            counts[record["edge"]][bin_index(percent(record["error"]))] += 1
        classes[name] = {
            "records": members,
            "counts": counts,
            "pin_edges": len(members),
            "within": sum(meets_limit(abs(record["error"]) * 100, limit) for record in members),
            "median_pct": median_error_pct(members) if members else None,
            "worst": max(members, key=lambda record: abs(record["error"])) if members else None,
        }
    return {"column": proof["column"], "corner": proof["corner"], "limit_pct": limit,
            "left_out": list(proof["left_out"]), "classes": classes}


# figure

def column_figure(grouped: dict) -> tuple[Figure, dict[str, list[str]]]:
    """The column's figure with a panel per pin class, rise stacked under fall, and the texts of
    every panel (title first)."""
    figure = Figure(figsize=(11, 11), layout="constrained")
    FigureCanvasAgg(figure)
    grid = figure.subplots(4, 2, sharex=True)
    centers = [BIN_EDGES_PCT[0] + (index - 0.5) * BIN_WIDTH_PCT for index in range(BIN_COUNT)]
    limit = grouped["limit_pct"]

    panels = {}
    for axes, name in zip(grid.flat, cells.PIN_CLASSES):
        entry = grouped["classes"][name]
        if entry["pin_edges"]:
            axes.set_title(f"{name} ({entry['pin_edges']} pin edges)")
            rise = axes.bar(centers, entry["counts"]["rise"], width=0.9 * BIN_WIDTH_PCT, color="tab:blue")
            fall = axes.bar(centers, entry["counts"]["fall"], width=0.9 * BIN_WIDTH_PCT, color="tab:orange",
                            bottom=entry["counts"]["rise"])
            for bars in (rise, fall):
                bars.patches[0].set_hatch("//")
                bars.patches[-1].set_hatch("//")
        else:
            axes.set_title(name)
            axes.text(0.5, 0.5, NO_PIN, transform=axes.transAxes, ha="center", va="center", color="dimgray")
            axes.set_yticks([])
        for sign in (-1, 1):
            axes.axvline(sign * limit, color="tab:red", linestyle="--", linewidth=1)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_xlim(BIN_EDGES_PCT[0] - BIN_WIDTH_PCT, BIN_EDGES_PCT[-1] + BIN_WIDTH_PCT)
        axes.set_xticks(range(-60, 121, 30))
        axes.grid(axis="x", color="0.9")
        panels[name] = [axes.get_title(), *(text.get_text() for text in axes.texts)]

    # labels and legend
    for axes in grid[:, 0]:
        axes.set_ylabel("pin edges")
    for axes in grid[-1, :]:
        axes.set_xlabel("kit error (ours - kit) / kit, %")
    figure.suptitle(f"Kit error of pin capacitance by pin class, {grouped['column']} column at {grouped['corner']}")
    handles = [
        Patch(color="tab:blue", label="rise"),
        Patch(color="tab:orange", label="fall"),
        Patch(facecolor="white", edgecolor="black", hatch="//",
              label=f"open bin (below {BIN_EDGES_PCT[0]}%, {BIN_EDGES_PCT[-1]}% and up)"),
        Line2D([], [], color="tab:red", linestyle="--", label=f"limit ±{limit:g}%"),
    ]
    figure.legend(handles=handles, loc="outside lower center", ncols=len(handles))
    return figure, panels


def draw(grouped: dict, folder: Path) -> tuple[Path, dict[str, list[str]]]:
    """One PNG of the column. Returns its path and the texts of every panel (title first)."""
    figure, panels = column_figure(grouped)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / plot_name(grouped["column"], grouped["corner"])
    partial = path.with_name(path.name + ".part")
    figure.savefig(partial, format="png", dpi=DPI)
    partial.replace(path)
    return path, panels


# report section

def section_lines(groups: list[dict]) -> list[str]:
    corner = groups[0]["corner"]
    names = [plot_name(grouped["column"], grouped["corner"]) for grouped in groups]
    figures = (f"The figure {names[0]} draws" if len(names) == 1
               else f"The figures {', '.join(names[:-1])} and {names[-1]} draw")
    left_out = [f"{', '.join(kit.short_name(name) for name in grouped['left_out'])} ({grouped['column']})"
                for grouped in groups if grouped["left_out"]]
    out = [
        "## Kit error by pin class",
        "",
        f"The kit error of a pin edge is (ours - kit) / kit, our written pin capacitance against the kit's "
        f"Liberty value at {corner}. We count it by the pin class of the pin, so that a class whose pins "
        "miss the kit stands out from the data pins that make up most of the count.",
        "",
    ]
    if left_out:
        out += [f"Cells left out of the library are counted too: {' and '.join(left_out)}.", ""]

    # summary
    out += [
        "| Column | Limit | Pin class | Pin edges | Within limit | Median \\|error\\| | Worst error | Worst at |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for grouped in groups:
        for name in cells.PIN_CLASSES:
            entry = grouped["classes"][name]
            start = f"| {grouped['column']} | {grouped['limit_pct']:g}% | {name} |"
            if not entry["pin_edges"]:
                out.append(f"{start} {NO_PIN} | | | | |")
                continue
            worst = entry["worst"]
            out.append(
                f"{start} {entry['pin_edges']} | {entry['within']} | {entry['median_pct']:.1f}% | "
                f"{percent(worst['error']):+.1f}% | {kit.short_name(worst['cell'])} {worst['pin']} {worst['edge']} |"
            )
    out += [
        "",
        "A pin edge is within the limit when its absolute error is at most the column's limit. "
        "The worst error is the one of largest magnitude, given with its sign.",
        "",
        f"{figures} the same counts in build/plots (make plots), one panel per pin class with rise stacked under fall and the limit "
        "as dashed lines.",
        "",
        f"Bins are {BIN_WIDTH_PCT}% wide from {BIN_EDGES_PCT[0]}% to +{BIN_EDGES_PCT[-1]}%, and each holds its "
        f"lower edge. The two outer bins are open (below {BIN_EDGES_PCT[0]}%, and {BIN_EDGES_PCT[-1]}% and up), "
        "so no error is dropped. Each entry gives rise/fall counts, and a bin that is empty in every class of "
        "the column is not listed.",
        "",
    ]

    # bins
    for grouped in groups:
        classes = grouped["classes"]
        out += [f"### Bins of the {grouped['column']} column", "",
                "| Bin, % | " + " | ".join(cells.PIN_CLASSES) + " |",
                "|---|" + "---|" * len(cells.PIN_CLASSES)]
        for index in range(BIN_COUNT):
            pairs = [(classes[name]["counts"]["rise"][index], classes[name]["counts"]["fall"][index])
                     for name in cells.PIN_CLASSES]
            if any(rise or fall for rise, fall in pairs):
                entries = " | ".join(f"{rise}/{fall}" if rise or fall else "" for rise, fall in pairs)
                out.append(f"| {bin_label(index)} | {entries} |")
        if not any(classes[name]["pin_edges"] for name in cells.PIN_CLASSES):
            out.append("| none | " + " | ".join("" for _ in cells.PIN_CLASSES) + " |")
        out.append("")
    return out


# command line

def read_proofs(paths: list[Path]) -> list[dict]:
    """Grouped proofs in column order. Every fault names its file."""
    groups = {}
    sources = {}
    for path in paths:
        proof = read_json(path, HistogramError, "kit proof")
        try:
            grouped = group(proof)
        except HistogramError as error:
            raise HistogramError(f"{path}: {error}") from None
        column = grouped["column"]
        if column in groups:
            raise HistogramError(f"{sources[column]} and {path} are both proofs of the {column} column")
        groups[column] = grouped
        sources[column] = path

    corners = {grouped["corner"] for grouped in groups.values()}
    if len(corners) > 1:
        listing = ", ".join(f"{sources[column]} at {grouped['corner']}" for column, grouped in groups.items())
        raise HistogramError(f"proofs of different corners: {listing}")
    return [groups[column] for column in sorted(groups)]


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple histograms")
    parser.add_argument("proofs", type=Path, nargs="+", metavar="KIT_JSON")
    parser.add_argument("--plots", type=Path, required=True, metavar="FOLDER")
    parser.add_argument("--out", type=Path, required=True, metavar="FILE")
    options = parser.parse_args(argv)
    try:
        groups = read_proofs(options.proofs)
        for grouped in groups:
            draw(grouped, options.plots)
        write_text(options.out, "\n".join(section_lines(groups)))
    except (HistogramError, OSError) as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 1
    print(f"histograms: {len(groups)} columns drawn in {options.plots}, section written to {options.out}")
    return 0
