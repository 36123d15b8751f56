"""reports/pincap_CORNER.md from the measurement files and proofs of both columns."""

import argparse
import json
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

from pincouple import kit, magictech
from pincouple.cli import write_text
from pincouple.pincap import direct as direct_run
from pincouple.pincap.measure import CORNERS, EDGES, WRITTEN_SLEW_NS
from pincouple.pincap.summary import miller_share, summarize
from pincouple.spice import runner


def state_text(state: dict) -> str:
    return " ".join(f"{name}={value}" for name, value in sorted(state.items())) or "none"


def short(cell: str) -> str:
    return kit.short_name(cell)


def figure(value: float | None, form: str = ".3f", scale: float = 1.0, suffix: str = "") -> str:
    """A value, or "none" where there is none (a three-state output has no held run)."""
    return "none" if value is None else f"{scale * value:{form}}{suffix}"


def extraction_lines() -> list[str]:
    """How the extracted column's netlists were made, with the types that the technology copy zeroes,
    read from the kit's file as make tech reads it."""
    source = magictech.kit_tech()
    _, changed = magictech.without_diffusion_resistance(source.read_text(), str(source))
    return [
        "The extracted column simulates Magic's devices and resistors with the capacitors of its C-only "
        "extraction placed on them (every net's total and every pair's coupling kept within 0.1%), extracted "
        f"with a copy of the kit's {source.name} whose extract section gives these types zero resistance, "
        f"because the FET models hold their own: {', '.join(changed)}. The plain column is the kit's CDL.",
        "",
    ]


# direct-run files

KINDS = {False: "a gated direct-run proof", True: "fixed-driver reference data"}


def checked_runs(files: dict, reference: bool, columns: list[str], measured: dict) -> None:
    """The files of one kind must cover the measured columns, each with the measured cells of its column."""
    what = KINDS[reference]
    if sorted(files) != columns:
        raise ValueError(f"{what} of columns {sorted(files)} for measurements of {columns}")
    for column in columns:
        found = files[column]
        kind = found.get("reference")
        if kind is not reference:
            named = KINDS[kind] if isinstance(kind, bool) else "neither kind"
            raise ValueError(f"the file given as {what} of {column} is {named}")
        if found.get("column") != column:
            raise ValueError(f"the file given as {what} of {column} is of column {found.get('column')}")
        if set(found["cells"]) != measured[column]:
            raise ValueError(f"{what} of {column} holds cells {sorted(found['cells'])}, the measurements "
                             f"{sorted(measured[column])}")


def standing(result: dict, cell: str) -> str:
    for key, text in (("written", "written"), ("left_out", "left out"), ("not_proved", "not proved")):
        if cell in result[key]:
            return text
    raise ValueError(f"the direct-run proof of {result['column']} neither writes, leaves out nor lists as "
                     f"not proved {cell}")


def not_proved_text(entry: dict) -> str:
    reason = entry["left_out_by"]
    return (f"not proved: left out by its {reason['check']} ({reason['median_pct']:.1f}% against "
            f"{reason['limit_pct']:g}%)")


def verdict(case: dict) -> str:
    if case["status"] != "proved":
        return f"not proved: {case['reason']}"
    return "meets" if case["passes"] else "misses"


def error_text(case: dict) -> str:
    if case["status"] != "proved":
        return "not proved"
    return f"{case['error_ff']:+.3f} fF ({case['error_pct']:+.2f}%)"


def tally_totals(entries) -> tuple[int, str]:
    """Decks and ngspice CPU of the cells' proofs. The tally's scalar entries (largest raw file,
    reruns, wall time) are not phases. Decks with no CPU record are counted beside the sum, because
    the sum leaves them out."""
    phases = [phase for entry in entries for phase in entry.get("tally", {}).values() if isinstance(phase, dict)]
    cpu = sum(phase.get("ngspice_cpu_s", 0.0) for phase in phases)
    unrecorded = sum(phase.get("decks_without_cpu", 0) for phase in phases)
    note = f" ({unrecorded} without a record)" if unrecorded else ""
    return sum(phase["decks"] for phase in phases), f"{cpu:.1f}{note}"


def cases_of(result: dict) -> list[tuple[str, dict]]:
    return [(cell, case) for cell, entry in sorted(result["cells"].items()) for case in entry["cases"]]


def wire_range(cases: list[dict]) -> str:
    wires = [case["wire_ff"] for case in cases if case["status"] == "proved"]
    return f"{min(wires):.3f} to {max(wires):.3f}" if wires else "none proved"


def worst_text(pairs: list[tuple[str, dict]]) -> str:
    """The case that the gate counts as worst, with its cell."""
    worst = direct_run.worst_case([case for _, case in pairs])
    if worst is None:
        return "none"
    cell = next(cell for cell, case in pairs if case is worst)
    return f"{short(cell)} {worst['pin']} {worst['edge']} {worst['driver']}, {error_text(worst)}"


def worst_pct(pairs: list[tuple[str, dict]], key: str) -> str:
    """The greatest error in absolute value, signed, with its pin; failed and off-grid cases have none."""
    found = [(cell, case) for cell, case in pairs if case.get(key) is not None]
    if not found:
        return "none"
    cell, case = max(found, key=lambda pair: abs(pair[1][key]))
    return f"{case[key]:+.2f}% ({short(cell)} {case['pin']} {case['edge']})"


def held_against_ceq(held_ff: float, entry: dict, pin: str, edge: str) -> str:
    """The held value less C_eq for each gated case of one pin and edge, against the case's limit."""
    if not entry["proved"]:
        return "cell not proved"
    parts = []
    for case in entry["cases"]:
        if (case["pin"], case["edge"]) != (pin, edge):
            continue
        if case["status"] != "proved":
            parts.append(f"{case['driver']} ({case['role']}) not proved")
            continue
        error = held_ff - case["ceq_ff"]
        parts.append(f"{case['driver']} ({case['role']}) {error:+.3f} fF ({100 * error / case['ceq_ff']:+.2f}%) "
                     f"against {case['limit_ff']:.3f} fF")
    return "; ".join(parts) or "no case"


def signed_median(rows: list[dict], edge: str) -> str:
    values = [100 * row["error"] for row in rows if row["edge"] == edge]
    return f"{statistics.median(values):+.1f}%" if values else "none written"


def kit_median_lines(columns: list[str], proofs: dict) -> list[str]:
    out = ["", "The signed medians below are taken per edge over our value less the kit's, over the kit's, so a "
           "negative median means our values lie under the kit's.", "",
           "| Column | Rise, all measured cells | Fall, all measured cells | Rise, written cells | Fall, written cells |",
           "|---|---|---|---|---|"]
    for column in columns:
        rows = proofs[column]["errors"]
        written = [row for row in rows if row["cell"] in proofs[column]["written"]]
        out.append(f"| {column} | {signed_median(rows, 'rise')} | {signed_median(rows, 'fall')} | "
                   f"{signed_median(written, 'rise')} | {signed_median(written, 'fall')} |")
    return out


def listed(names) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def direct_lines(pairs: list[tuple[str, str]], columns: list[str], direct: dict, proofs: dict) -> list[str]:
    out = ["", "## Direct-run proof at the written slew", "",
           f"Each pin and edge is also run as a design drives it. A kit inverter of the column, behind a "
           f"{direct_run.DRIVER_SLEW_NS:g} ns ramp, drives the real pin through a wire capacitor C_w, which is set "
           f"so that the pin's 20% to 80% edge is {WRITTEN_SLEW_NS:g} ns within {100 * direct_run.EDGE_TOLERANCE:g}%. "
           f"The weak driver is the first of {listed(direct_run.WEAK_DRIVERS)} whose edge at the bare pin is under "
           f"{WRITTEN_SLEW_NS:g} ns, and the strong driver is {direct_run.STRENGTH} times its size. C_eq is the "
           "lumped load that gives the real receiver's 50% delay. It is interpolated from a bracket of "
           f"{direct_run.BRACKET_POINTS} loads and then confirmed in a run beside the real receiver, whose delay it "
           f"must match within {100 * direct_run.CONFIRM_SHARE:g}% of the delay that the error limit stands for (at "
           f"least {direct_run.CONFIRM_FLOOR_PS:g} ps). The error is the written value less C_eq, and the limit is "
           f"the larger of {100 * direct_run.LIMIT_SHARE:g}% of C_eq and {direct_run.LIMIT_FLOOR_FF:g} fF. A case "
           "that cannot be proved counts as a miss. A cell with a miss is left out of its column's library and "
           "stands on signoff/pending.",
           "",
           "| Column | Driver | Cases | Misses | Worst case | C_w over proved cases (fF) |",
           "|---|---|---|---|---|---|"]
    for column in columns:
        every = cases_of(direct[column])
        for role in dict.fromkeys(case["role"] for _, case in every):
            chosen = [(cell, case) for cell, case in every if case["role"] == role]
            misses = sum(not case["passes"] for _, case in chosen)
            out.append(f"| {column} | {role} | {len(chosen)} | {misses} | {worst_text(chosen)} | "
                       f"{wire_range([case for _, case in chosen])} |")

    out += ["", "| Column | Cells written | Left out | Not proved | Decks | ngspice CPU (s) |",
            "|---|---|---|---|---|---|"]
    for column in columns:
        result = direct[column]
        decks, cpu = tally_totals(result["cells"].values())
        out.append(f"| {column} | {len(result['written'])} | {len(result['left_out'])} | "
                   f"{len(result['not_proved'])} | {decks} | {cpu} |")

    out += ["", "The edge at the pin and the delay are those of the real receiver. The confirmation gives the lumped "
            "copy's delay less the real receiver's, against its limit.", "",
            "| Cell | Column | Pin | Edge | Driver (role) | C_w (fF) | Edge at the pin (ps) | Delay (ps) | "
            "Slope (ps/fF) | C_eq (fF) | Written (fF) | Error | Limit (fF) | Confirmation (ps, off against limit) | "
            "Verdict |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, column in pairs:
        entry = direct[column]["cells"][cell]
        if not entry["proved"]:
            out.append(f"| {short(cell)} | {column} |" + " |" * 12 + f" {not_proved_text(entry)} |")
            continue
        for case in entry["cases"]:
            confirm = case["confirm"]
            confirmation = ("none" if confirm is None
                            else f"{confirm['off_ps']:+.4f} against {confirm['limit_ps']:.4f}")
            # A case that failed before its wire was found still holds the 0 fF it started with.
            wire = case["wire_ff"] if case["wire_ff"] or case["status"] == "proved" else None
            error = "none" if case["error_ff"] is None else error_text(case)
            out.append(
                f"| {short(cell)} | {column} | {case['pin']} | {case['edge']} | {case['driver']} ({case['role']}) | "
                f"{figure(wire)} | {figure(case['edge_ns'], '.1f', 1e3)} | {figure(case['delay_ps'], '.2f')} | "
                f"{figure(case['slope_ps_per_ff'])} | {figure(case['ceq_ff'])} | {case['written_ff']:.3f} | {error} | "
                f"{figure(case['limit_ff'])} | {confirmation} | {verdict(case)} |"
            )

    out += ["", "The cell table gives this proof's verdict and, beside it, that of the kit median of pin capacitance, "
            "which leaves a cell out of the library on its own. The tables' kit median is in reports/timing_tt.md.", "",
            "| Cell | Column | Cases | Misses | This proof | Kit median of pin capacitance | Decks | ngspice CPU (s) |",
            "|---|---|---|---|---|---|---|---|"]
    for cell, column in pairs:
        entry = direct[column]["cells"][cell]
        decks, cpu = tally_totals([entry])
        misses = entry["misses"] if entry["proved"] else "none run"
        median = proofs[column]["cell_median_pct"][cell]
        kit_verdict = "written" if cell in proofs[column]["written"] else "left out"
        out.append(f"| {short(cell)} | {column} | {len(entry['cases'])} | {misses} | "
                   f"{standing(direct[column], cell)} | {kit_verdict} ({median:.1f}%) | {decks} | {cpu} |")
    return out


def outside_range(summaries: dict, column: str) -> tuple[int, list[dict], list[dict]]:
    """Every arc and side state of the column at the written slew, set against the range over slew of
    the written state of its pin and edge. Gives the count, and those under the lower bound and over the
    upper bound, each with the bound's error against the pin's value in that state, furthest first
    (ties in the order of cell, pin, edge and state)."""
    count, under, over = 0, [], []
    for (cell, col), summary in sorted(summaries.items()):
        if col != column:
            continue
        for arc in summary["arcs"]:
            count += 1
            low, high = summary["pins"][arc["pin"]][arc["edge"]]["range_ff"]
            for found, bound, beyond in ((under, low, arc["free_ff"] < low), (over, high, arc["free_ff"] > high)):
                if beyond:
                    found.append({"cell": cell, "pin": arc["pin"], "edge": arc["edge"], "state": arc["state"],
                                  "value_ff": arc["free_ff"], "bound_ff": bound,
                                  "error_pct": 100 * (bound - arc["free_ff"]) / arc["free_ff"]})
    for found in (under, over):
        found.sort(key=lambda entry: (-abs(entry["error_pct"]), entry["cell"], entry["pin"], entry["edge"],
                                      state_text(entry["state"])))
    return count, under, over


def outside_text(found: list[dict], which: str) -> str:
    if not found:
        return f"none {which}"
    far = found[0]
    return (f"{len(found)} {which}, the furthest being {short(far['cell'])} {far['pin']} {far['edge']} with "
            f"{state_text(far['state'])}, {far['value_ff']:.3f} fF against {far['bound_ff']:.3f} fF "
            f"(the bound's error {far['error_pct']:+.1f}%)")


def range_lines(columns: list[str], summaries: dict) -> list[str]:
    out = []
    for column in columns:
        count, under, over = outside_range(summaries, column)
        out.append(f"{column.capitalize()} column, {count} arcs and side states at {WRITTEN_SLEW_NS:g} ns: "
                   f"{outside_text(under, 'under the lower bound')}; {outside_text(over, 'over the upper bound')}.")
        out.append("")
    return out[:-1]


def fixed_lines(pairs: list[tuple[str, str]], columns: list[str], fixed: dict, summaries: dict) -> list[str]:
    out = ["", "## Fixed drivers (reference data, not gated)", "",
           f"{listed(direct_run.FIXED_DRIVERS)} of the column, each behind a {direct_run.DRIVER_SLEW_NS:g} ns ramp, "
           "drive the pin with nothing else on the net, so each pin sees the edge that its own load gives it rather "
           "than the written slew. C_eq is found from a bracket of lumped loads as above. Each error is taken "
           "against C_eq: that of the written value, that of the pin's free slew curve read at the edge the pin saw "
           "(off the grid where the edge lies outside the measured slews), and those of the two bounds of the "
           "written range. OpenSTA loads a net with the range's "
           "larger bound in max analysis and its smaller bound in min analysis, and does not use the written value "
           "where a range is written, so in the written side state the two bound columns are the errors that an "
           "OpenSTA user's setup and hold checks meet. The range is taken over slew in that state alone. In another "
           "side state a pin can load less than the lower bound or more than the upper one, and these columns do "
           "not give the error there. The counts below set each row of the table of every arc and side state "
           "against the range of its pin and edge, and name the furthest past each bound with that bound's error "
           "against the pin's value in its state.", "", *range_lines(columns, summaries), "",
           "| Column | Driver | Cases | Not proved | Written value | Slew curve | Range low bound | Range high bound |",
           "|---|---|---|---|---|---|---|---|"]
    for column in columns:
        every = cases_of(fixed[column])
        for driver in dict.fromkeys(case["driver"] for _, case in every):
            chosen = [(cell, case) for cell, case in every if case["driver"] == driver]
            failed = sum(case["status"] != "proved" for _, case in chosen)
            out.append(f"| {column} | {driver} | {len(chosen)} | {failed} | {worst_pct(chosen, 'error_pct')} | "
                       f"{worst_pct(chosen, 'curve_error_pct')} | {worst_pct(chosen, 'low_error_pct')} | "
                       f"{worst_pct(chosen, 'high_error_pct')} |")
    out += ["", "Each entry above is the greatest error in absolute value over the column's cases with that driver.",
            "",
            "| Cell | Column | Pin | Edge | Driver | Edge at the pin (ps) | C_eq (fF) | Written value's error | "
            "Slew curve at that edge (fF) | Range low bound's error | Range high bound's error |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, column in pairs:
        entry = fixed[column]["cells"][cell]
        if not entry["proved"]:
            out.append(f"| {short(cell)} | {column} |" + " |" * 8 + f" {not_proved_text(entry)} |")
            continue
        for case in entry["cases"]:
            start = (f"| {short(cell)} | {column} | {case['pin']} | {case['edge']} | {case['driver']} | "
                     f"{figure(case['edge_ns'], '.1f', 1e3)} |")
            if case["status"] != "proved":
                out.append(f"{start} {verdict(case)} | | | | |")
                continue
            curve = ("off the grid" if case["curve_ff"] is None
                     else f"{case['curve_ff']:.3f} ({case['curve_error_pct']:+.2f}%)")
            out.append(f"{start} {case['ceq_ff']:.3f} | {case['error_pct']:+.2f}% | {curve} | "
                       f"{case['low_error_pct']:+.2f}% | {case['high_error_pct']:+.2f}% |")
    return out


def render(measurements: list[dict], proofs: dict, histograms: list[str] | None, direct: dict, fixed: dict) -> str:
    """proofs, direct and fixed hold one file per column: the kit proof, the gated direct-run proof
    and the fixed-driver reference data. histograms is the section that make plots wrote, or None."""
    corner = {measurement["corner"] for measurement in measurements}
    if len(corner) != 1:
        raise ValueError(f"measurements of several corners: {sorted(corner)}")
    corner = corner.pop()
    columns = sorted({measurement["column"] for measurement in measurements})
    summaries = {(m["cell"], m["column"]): summarize(m) for m in measurements}
    if sorted(proofs) != columns:
        raise ValueError(f"kit proofs of columns {sorted(proofs)} for measurements of {columns}")
    errors = {column: proofs[column]["errors"] for column in columns}
    measured = {column: {m["cell"] for m in measurements if m["column"] == column} for column in columns}
    checked_runs(direct, False, columns, measured)
    checked_runs(fixed, True, columns, measured)

    decks = sum(m["tally"]["decks"] for m in measurements)
    largest = max(m["tally"]["largest_raw_bytes"] for m in measurements)
    longer = sum(m["tally"].get("rerun_longer", 0) for m in measurements)
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = [
        f"# Pin capacitance at {corner}",
        "",
        f"Generated by `make report` (python -m pincouple report) on {stamp} from the measurement files "
        f"build/meas/COLUMN/{corner}/CELL.json of {len(measurements)} cell and column runs "
        f"({decks} decks, largest raw file {largest} bytes, {runner.ngspice_version().split(' :')[0]}, models "
        f"{', '.join(sorted({Path(measurement['models']).name for measurement in measurements}))} made from the kit's "
        f"libs.tech/combined files at section {CORNERS[corner]['models']}). Do not edit.",
        "",
        "Values are in fF. The threshold value is the charge from the start of the ramp to the pin's 50% crossing "
        "over the voltage change to it, and the whole-swing value is the charge over the full swing. "
        "Free runs load every output with 5 fF; held runs clamp every output at its level before the edge. "
        "The written value is the greatest free threshold value over the side states at 0.15 ns. "
        f"{longer} instances had not settled in the first window and were run again with it doubled.",
        "",
        *extraction_lines(),
        "## Kit comparison",
        "",
        "The limit is the specification's median absolute error for the column. A cell whose own median "
        "misses it is left out of the written library and stands on signoff/pending with its error.",
        "",
        "| Column | Limit | Median, all measured cells | Median, written cells | Cells left out |",
        "|---|---|---|---|---|",
    ]
    for column in columns:
        result = proofs[column]
        written = "none written" if result["median_pct"] is None else f"{result['median_pct']:.1f}%"
        left_out = ", ".join(
            f"{short(cell)} ({result['cell_median_pct'][cell]:.1f}%)" for cell in result["left_out"]
        ) or "none"
        out.append(f"| {column} | {result['limit_pct']:g}% | {result['all_median_pct']:.1f}% | {written} | {left_out} |")
    out += kit_median_lines(columns, proofs)
    out += ["", "| Cell | Pin | Edge | Kit | " + " | ".join(f"{column} | error" for column in columns) + " |",
            "|---|---|---|---|" + "---|---|" * len(columns)]
    keyed = {(row["cell"], row["pin"], row["edge"], column): row for column in columns for row in errors[column]}
    for cell in sorted({m["cell"] for m in measurements}):
        for pin in sorted({row["pin"] for row in errors[columns[0]] if row["cell"] == cell}):
            for edge in EDGES:
                first = keyed[(cell, pin, edge, columns[0])]
                cells_text = " | ".join(
                    f"{keyed[(cell, pin, edge, column)]['ours_ff']:.3f} | {100 * keyed[(cell, pin, edge, column)]['error']:+.1f}%"
                    for column in columns
                )
                out.append(f"| {short(cell)} | {pin} | {edge} | {first['kit_ff']:.3f} | {cells_text} |")

    if histograms is not None:
        if not histograms or not histograms[0].startswith("## "):
            raise ValueError("the histogram section is empty or has no heading")
        out += ["", *histograms]

    out += direct_lines(sorted(summaries), columns, direct, proofs)
    out += fixed_lines(sorted(summaries), columns, fixed, summaries)

    out += ["", "## Written values and range over slew", "",
            "| Cell | Column | Pin | Edge | Written state | Value | Range over 0.01 to 1.5 ns | Held | Miller share |",
            "|---|---|---|---|---|---|---|---|---|"]
    for (cell, column), summary in sorted(summaries.items()):
        for pin, edges in sorted(summary["pins"].items()):
            for edge in EDGES:
                entry = edges[edge]
                out.append(
                    f"| {short(cell)} | {column} | {pin} | {edge} | {state_text(entry['state'])} | {entry['value_ff']:.3f} | "
                    f"{entry['range_ff'][0]:.3f} to {entry['range_ff'][1]:.3f} | {figure(entry['held_ff'])} | "
                    f"{figure(entry['share'], '.1f', 100, '%')} |"
                )

    out += ["", "## Miller share of the written state over slew", "",
            "| Cell | Column | Pin | Edge | " + " | ".join(f"{slew:g} ns" for slew in measurements[0]["slew_grid_ns"]) + " |",
            "|---|---|---|---|" + "---|" * len(measurements[0]["slew_grid_ns"])]
    for (cell, column), summary in sorted(summaries.items()):
        for pin, edges in sorted(summary["pins"].items()):
            for edge in EDGES:
                grid = edges[edge]["grid"]
                shares = " | ".join(
                    f"{grid[slew]['free_ff']:.2f} / {figure(grid[slew]['held_ff'], '.2f')} "
                    f"({figure(grid[slew]['share'], '.1f', 100, '%')})"
                    for slew in measurements[0]["slew_grid_ns"]
                )
                out.append(f"| {short(cell)} | {column} | {pin} | {edge} | {shares} |")
    out += ["", "Each entry is free / held threshold value (Miller share).", ""]

    out += ["## Every arc and side state at 0.15 ns", "",
            "Free runs load every output with 5 fF; held runs clamp every output (both of fa_2's) at its level before "
            "the edge. Shares are the difference over the free value, by the threshold and by the whole-swing "
            "definition.", "",
            "| Cell | Column | Pin | Edge | Side state | Outputs that switch | Free | Held | Difference | Share | "
            "Free swing | Held swing | Swing share |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, column), summary in sorted(summaries.items()):
        for arc in summary["arcs"]:
            out.append(
                f"| {short(cell)} | {column} | {arc['pin']} | {arc['edge']} | {state_text(arc['state'])} | "
                f"{', '.join(arc['switching_outputs']) or 'none'} | {arc['free_ff']:.3f} | {figure(arc['held_ff'])} | "
                f"{figure(arc['difference_ff'], '+.3f')} | {figure(arc['share'], '.1f', 100, '%')} | "
                f"{arc['free_swing_ff']:.3f} | {figure(arc['held_swing_ff'])} | {figure(arc['swing_share'], '.1f', 100, '%')} |"
            )

    out += ["", "## States left out", "",
            "Only states that the function allows are run. A flop cannot hold a 1 while its clear is asserted, and a "
            "three-state output is measured with its driver off. The combinations below are the same in both columns.",
            "", "| Cell | Pin | Edge | State | Reason |", "|---|---|---|---|---|"]
    listed = {}
    for measurement in measurements:
        for entry in measurement.get("left_out_states", []):
            listed.setdefault((measurement["cell"], entry["pin"], entry["edge"], state_text(entry["state"])), entry["reason"])
    for (cell, pin, edge, state), reason in listed.items():
        out.append(f"| {short(cell)} | {pin} | {edge} | {state} | {reason} |")
    if not listed:
        out.append("| none | | | | |")

    out += ["", "## Runs kept without meeting the drift rule", "",
            "A three-state output driven with its driver off can keep drawing charge into an internal node that "
            "follows it through a device ending in weak inversion, with a current that falls as 1/t, so the whole-swing "
            "charge never moves by less than 0.1% over the last fifth of a window. The threshold value is complete "
            "at the pin's crossing, so these runs are kept; their whole-swing values depend on the window.", "",
            "| Cell | Column | Pin | Edge | Side state | Slew (ns) | Threshold value | Whole-swing value | Current at the end |",
            "|---|---|---|---|---|---|---|---|---|"]
    tails = [(measurement, record) for measurement in measurements for record in measurement["records"] if record.get("tail")]
    for measurement, record in tails:
        out.append(f"| {short(measurement['cell'])} | {measurement['column']} | {record['pin']} | {record['edge']} | "
                   f"{state_text(record['state'])} | {record['slew_ns']:g} | {record['threshold_ff']:.3f} | "
                   f"{record['swing_ff']:.3f} | {record['tail']['end_current_a']:.3g} A |")
    if not tails:
        out.append("| none | | | | | | | | |")

    out += ["", "## Pins named for the planted faults", "",
            "The Miller share here is that of the whole-swing charge in the written state at 0.15 ns, because the "
            "threshold window holds little of the Miller charge at that slew (its share is given beside it). "
            "The held value of that pin and edge is set against C_eq of each of its gated direct-run cases, which "
            "gives the size of the held-as-Miller fault against the direct-run limit.", "",
            "| Column | Largest Miller share | Threshold share of the same pin and edge | Held value less C_eq "
            "(against the limit) | Largest rise to fall gap |",
            "|---|---|---|---|---|"]
    for column in columns:
        entries = [
            (cell, pin, edge, summary["pins"][pin][edge])
            for (cell, col), summary in summaries.items() if col == column
            for pin in summary["pins"] for edge in EDGES if summary["pins"][pin][edge]["held_ff"] is not None
        ]
        miller = max(entries, key=lambda entry: miller_share(entry[3]["swing_ff"], entry[3]["held_swing_ff"]))
        swing_share = miller_share(miller[3]["swing_ff"], miller[3]["held_swing_ff"])
        gaps = [
            (short(cell), pin, abs(summary["pins"][pin]["rise"]["value_ff"] - summary["pins"][pin]["fall"]["value_ff"]))
            for (cell, col), summary in summaries.items() if col == column for pin in summary["pins"]
        ]
        gap = max(gaps, key=lambda entry: entry[2])
        cell, pin, edge, entry = miller
        held = held_against_ceq(entry["held_ff"], direct[column]["cells"][cell], pin, edge)
        out.append(
            f"| {column} | {short(cell)} {pin} {edge}, {100 * swing_share:.1f}% | "
            f"{100 * entry['share']:.1f}% ({entry['value_ff']:.3f} free, {entry['held_ff']:.3f} held) | {held} | "
            f"{gap[0]} {gap[1]}, {gap[2]:.3f} fF |"
        )
    return "\n".join(out) + "\n"


def by_column(paths: list[Path], what: str) -> dict:
    files = {}
    for path in paths:
        found = json.loads(path.read_text())
        if not isinstance(found, dict) or "column" not in found:
            raise ValueError(f"{path} names no column")
        if found["column"] in files:
            raise ValueError(f"two {what} files of column {found['column']}")
        files[found["column"]] = found
    return files


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple report")
    parser.add_argument("measurements", type=Path, nargs="+")
    parser.add_argument("--proof", type=Path, action="append", required=True)
    parser.add_argument("--direct", type=Path, action="append", required=True, help="gated direct-run proof")
    parser.add_argument("--fixed", type=Path, action="append", required=True, help="fixed-driver reference data")
    parser.add_argument("--histograms", type=Path, required=True, help="the section that make plots writes")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        measurements = [json.loads(path.read_text()) for path in options.measurements]
        section = options.histograms.read_text().rstrip("\n").split("\n")
        text = render(measurements, by_column(options.proof, "kit proof"), section,
                      by_column(options.direct, "direct-run proof"), by_column(options.fixed, "fixed-driver"))
    except (OSError, ValueError, KeyError, kit.KitError, magictech.TechError, runner.SimulationError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    write_text(options.out, text)
    return 0
