"""reports/timing_CORNER.md from the arc results, the timing kit proofs and signoff's reports of both columns."""

import argparse
import json
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

from pincouple import kit
from pincouple.cli import read_json, write_text
from pincouple.liberty.writer import characterised
from pincouple.timing.arcrun import ERROR_PCT, ERROR_PS, SCREEN_SHARE, SEARCH_ROUNDS, SEARCH_SHARE

TALLY = (("decks", "Decks"), ("ngspice_runs", "ngspice runs"), ("instances", "Instances"),
         ("instance_steps", "Instance-steps"), ("seconds", "Seconds"),
         ("ngspice_cpu_s", "ngspice CPU s"), ("decks_without_cpu", "Decks without CPU record"))
AXES = (("index_1", "slew", "ns"), ("index_2", "load", "pF"))


class ReportError(RuntimeError):
    pass


def short(cell: str) -> str:
    return kit.short_name(cell)


def arc_text(arc: dict) -> str:
    """An arc, with the sense where the arc has two and the when of a per-state group."""
    if arc.get("output") is None:
        return f"{arc['related_pin']} to {arc['constrained']} {arc['timing_type']}"
    text = f"{arc['related_pin']} to {arc['output']}"
    if arc["timing_type"] != "combinational":
        text += f" {arc['timing_type']}"
    if arc.get("arc_sense") == "non_unate" and arc["timing_sense"] != "non_unate":
        text += f" {arc['timing_sense']}"
    if arc.get("when"):
        text += f" when {arc['when']}"
    return text


def unit_text(arc: dict) -> str:
    """The arc and sense that a group belongs to, without its when."""
    return arc_text({key: value for key, value in arc.items() if key != "when"})


def state_of(candidate: str) -> str:
    """'fall [A1=0 A2=1]' -> 'A1=0 A2=1'"""
    match = re.fullmatch(r"\w+ \[(.*)\]", candidate)
    state = match.group(1) if match else candidate
    return "no side input" if state == "none" else state


def percent(value) -> str:
    # adding 0.0 turns a rounded -0.0 into 0.0
    return "none" if value is None else f"{round(value, 1) + 0.0:+.1f}%"


def count_text(value) -> str:
    return str(value) if isinstance(value, int) else f"{value:.1f}"


def cell_text(value) -> str:
    text = value if isinstance(value, str) else json.dumps(value)
    return text.replace("|", "\\|").replace("\n", " ")


# signoff's report.json

ITEM_KEYS = ("name", "status", "text")


def check_items(report: dict, check: str, path: Path) -> dict:
    """One check of signoff's report: its status, items and notes; every item needs a name, a status
    and signoff's own text."""
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or check not in checks:
        raise ReportError(f"signoff report {path} has no {check} section")
    section = checks[check]
    items = section.get("items") if isinstance(section, dict) else None
    if not isinstance(items, list) or not items:
        raise ReportError(f"the {check} section of signoff report {path} is empty")
    for item in items:
        if not isinstance(item, dict) or any(not isinstance(item.get(key), str) for key in ITEM_KEYS):
            raise ReportError(f"the {check} section of signoff report {path} has a garbled item: {item!r}")
    notes = section.get("notes", [])
    if not isinstance(notes, list) or any(not isinstance(note, str) for note in notes):
        raise ReportError(f"the {check} notes of signoff report {path} are garbled")
    return {"status": section.get("status"), "items": items, "notes": notes}


def signoff_column(report, path: Path) -> str:
    names = [report.get(key) for key in ("name", "design", "variant") if isinstance(report, dict)]
    names.append(path.parent.name)
    for name in names:
        match = re.fullmatch(r"pincouple-(\w+)", str(name))
        if match:
            return match.group(1)
    raise ReportError(f"signoff report {path} names no pincouple-COLUMN variant")


def read_signoff(path: Path) -> tuple[str, dict]:
    """The column and the arcs and reference checks of one signoff report."""
    path = Path(path)
    report = read_report_input(path, "signoff report")
    found = {check: check_items(report, check, path) for check in ("arcs", "reference")}
    return signoff_column(report, path), found


# departure from the kit, in words

def departure_words(column: str, proof: dict) -> str:
    slews, loads = proof["slew_rows"], proof["load_columns"]
    if not slews or not loads:
        raise ReportError(f"the {column} kit proof has no slew rows or load columns")

    def span(entries, kind):
        first, last = percent(entries[0][f"{kind}_median_pct"]), percent(entries[-1][f"{kind}_median_pct"])
        return f"stay at {first}" if first == last else f"move from {first} to {last}"

    def load_text(entry):
        low, high = min(entry["values"]), max(entry["values"])
        return f"{low:g} pF" if low == high else f"{low:g} to {high:g} pF"

    places = [(entry[f"{kind}_median_pct"], kind, f"the slew row of {entry['values'][0]:g} ns")
              for entry in slews for kind in ("delay", "transition") if entry[f"{kind}_median_pct"] is not None]
    places += [(entry[f"{kind}_median_pct"], kind, f"load column {entry['index'] + 1} ({load_text(entry)})")
               for entry in loads for kind in ("delay", "transition") if entry[f"{kind}_median_pct"] is not None]
    largest = max(places, key=lambda place: abs(place[0]))

    return (
        f"From the fastest input slew ({slews[0]['values'][0]:g} ns) to the slowest ({slews[-1]['values'][0]:g} ns) "
        f"the {column} delays {span(slews, 'delay')} against the kit and the transitions {span(slews, 'transition')}. "
        f"From the smallest load to the largest the delays {span(loads, 'delay')} and the transitions "
        f"{span(loads, 'transition')}, and the largest departure is {percent(largest[0])} in the {largest[1]}s of "
        f"{largest[2]}."
    )


# sections

def threshold_words(results) -> dict:
    found = {json.dumps(result["thresholds"], sort_keys=True) for result in results}
    if len(found) != 1:
        raise ReportError("the arc results were measured with different thresholds")
    thresholds = results[0]["thresholds"]
    words = {}
    for name, key in (("input", "input_threshold_pct"), ("output", "output_threshold_pct"),
                      ("lower", "slew_lower_threshold_pct"), ("upper", "slew_upper_threshold_pct")):
        rise, fall = thresholds[f"{key}_rise"], thresholds[f"{key}_fall"]
        words[name] = f"{rise:g}%" if rise == fall else f"{rise:g}% (rise) or {fall:g}% (fall)"
    return words


def kit_section(columns, proofs, results) -> list[str]:
    out = [
        "## Kit comparison",
        "",
        "The error is (ours - kit) / kit at every point of the shipped table, and the points we added are not "
        "compared. A cell whose own median absolute error over delays and transitions together misses its "
        "column's limit is left out of that column's library and stands on signoff/pending. The column figures "
        "are taken over the cells whose tables meet the limit, and the column passes when their median is at most "
        "the limit. A cell is written only when it also meets the pin-capacitance median (reports/pincap_tt.md) and "
        "every arc passes the check between points (below); signoff/pending names every cell left out.",
        "",
        "| Column | Limit | Delays | Transitions | Both | Points | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for column in columns:
        proof = proofs[column]
        out.append(f"| {column} | {proof['limit_pct']:g}% | {proof['delay_median_pct']:.1f}% | "
                   f"{proof['transition_median_pct']:.1f}% | {proof['both_median_pct']:.1f}% | {proof['points']} | "
                   f"{'passes' if proof['passes'] else 'MISSES'} |")
    out += ["", "| Cell | Column | Delays | Transitions | Both | Tables meet the limit |", "|---|---|---|---|---|---|"]
    for cell in sorted({result["cell"] for result in results}):
        for column in columns:
            figures_of = proofs[column]["cells"].get(cell)
            if figures_of is None:
                raise ReportError(f"the {column} kit proof does not hold {short(cell)}")
            written = "yes" if cell in proofs[column]["written"] else "no, so left out"
            out.append(f"| {short(cell)} | {column} | {figures_of['delay_median_pct']:.1f}% | "
                       f"{figures_of['transition_median_pct']:.1f}% | {figures_of['both_median_pct']:.1f}% | {written} |")
    return out


def departure_section(columns, proofs) -> list[str]:
    out = ["## Where the tables depart from the kit", "",
           "Each entry is the median signed error of one row (input slew) or one column (load) of the shipped "
           "tables, over every arc of the column's cells.", ""]
    for column in columns:
        proof = proofs[column]
        out += [f"### {column}", "", departure_words(column, proof), "",
                "| Slew (ns) | Delays | Transitions |", "|---|---|---|"]
        for entry in proof["slew_rows"]:
            slews = ", ".join(f"{value:g}" for value in entry["values"])
            out.append(f"| {slews} | {percent(entry['delay_median_pct'])} | {percent(entry['transition_median_pct'])} |")
        out += ["", "| Load column | Loads (pF) | Delays | Transitions |", "|---|---|---|---|"]
        for entry in proof["load_columns"]:
            loads = ", ".join(f"{value:g}" for value in entry["values"])
            out.append(f"| {entry['index'] + 1} | {loads} | {percent(entry['delay_median_pct'])} | "
                       f"{percent(entry['transition_median_pct'])} |")
        out.append("")
    out += ["The largest errors of each column:", "",
            "| Column | Cell | Arc | Table | Slew (ns) | Load (pF) | Kit (ps) | Ours (ps) | Error |",
            "|---|---|---|---|---|---|---|---|---|"]
    for column in columns:
        for row in proofs[column]["worst"]:
            out.append(f"| {column} | {short(row['cell'])} | {row['related_pin']} to {row['output']} | {row['table']} | "
                       f"{row['slew_ns']:g} | {row['load_pf']:g} | {row['kit_ns'] * 1e3:.2f} | "
                       f"{row['ours_ns'] * 1e3:.2f} | {100 * row['error']:+.1f}% |")
    return out


def state_section(keyed, unwritten=()) -> list[str]:
    """unwritten holds (cell, column, group) of the per-state groups that are slowest nowhere."""
    out = ["## Side states and timing groups", "",
           "Every side state that lets the input move the output is ranked at the four corners and the centre of "
           "the shipped grid, separately for each sense, because the kit writes a non-unate arc as a positive_unate "
           "and a negative_unate group. Where one state is slowest at all five points for both output edges, the "
           "sense is one group without `when`, whose tables all come from that state. Where the slowest state "
           "changes, one table would jump between states, so every sensitising state of the sense is run over the "
           "whole grid and written as a group of its own, with `when` and `sdf_cond` naming the side pins. With no "
           "case set, OpenSTA takes the worst delay and the worst slew over such groups. A three-state or clocked "
           "arc is one group, each point taking the slowest of the states that won a ranking point. The ranking "
           "tables give delays in ps with the slowest in bold.",
           "",
           "| Cell | Arc | Column | States | Grouping | Group | Rise from | Fall from | Slowest at grid points |",
           "|---|---|---|---|---|---|---|---|---|"]
    units = {}
    for (cell, column, name), arc in keyed.items():
        units.setdefault((cell, column, unit_text(arc)), []).append(arc)
    for (cell, column, unit), groups in units.items():
        first = groups[0]
        states = len({state_of(text) for texts in first["candidates"].values() for text in texts})
        for group in groups:
            label = f"when {group['when']}" if group.get("when") else "no when"
            chosen = {edge: ", ".join(state_of(text) for text in group["chosen"].get(edge, [])) for edge in ("rise", "fall")}
            slowest = str(group["slowest_points"]) if "slowest_points" in group else ""
            out.append(f"| {short(cell)} | {unit} | {column} | {states} | {group.get('grouping', 'one group')} | "
                       f"{label} | {chosen['rise']} | {chosen['fall']} | {slowest} |")

    if unwritten:
        out += ["", "States that are slowest at no grid point have no group, because signoff's reference check sets "
                "every group of an arc against the kit's one table and would count such a state as an error, while "
                "OpenSTA with no case set never reads it. Their tables stay in build/arcs.", "",
                "| Cell | Arc | Column | Group left unwritten |", "|---|---|---|---|"]
        out += [f"| {short(cell)} | {unit_text(arc)} | {column} | when {arc['when']} |" for cell, column, arc in unwritten]
    elif any(group.get("grouping") == "per state" for groups in units.values() for group in groups):
        out += ["", "Every per-state group is slowest at some grid point, so every sensitising state has its group."]

    for (cell, column, unit), groups in units.items():
        ranking = groups[0]["ranking"]
        if not any(ranking.get(edge) for edge in ("rise", "fall")):
            continue
        states = list(dict.fromkeys(state_of(text) for edge in ("rise", "fall") for row in ranking.get(edge, [])
                                    for text in row["delays_ns"]))
        out += ["", f"### {short(cell)} {unit}, {column}", "",
                "| Output | Slew (ns) | Load (pF) | " + " | ".join(states) + " |",
                "|---|---|---|" + "---|" * len(states)]
        for edge in ("rise", "fall"):
            for row in ranking.get(edge, []):
                delays = {state_of(text): value for text, value in row["delays_ns"].items()}
                slowest = state_of(row["slowest"])
                entries = []
                for state in states:
                    if state not in delays:
                        entries.append("")
                        continue
                    text = f"{delays[state] * 1e3:.2f}"
                    entries.append(f"**{text}**" if state == slowest else text)
                out.append(f"| {edge} | {row['slew']:g} | {row['load']:g} | " + " | ".join(entries) + " |")
    return out


def grid_section(keyed) -> list[str]:
    out = ["## Grid", "",
           f"Each table starts on the shipped axes. A point is added to an axis where the table, interpolated "
           f"bilinearly, misses a simulation between grid points by more than {ERROR_PCT:g}% or {ERROR_PS:g} ps, "
           f"whichever is larger. Each grid cell is simulated at its centre. An interval along the table's "
           f"boundary is simulated at its middle too where the table's own grid values bend across it by "
           f"{SCREEN_SHARE:g} of the bound or more, and searched along its line for the error's peak, in "
           f"{SEARCH_ROUNDS} rounds of two points, where its middle reaches {SEARCH_SHARE:g} of the bound. A miss on "
           f"the boundary splits its interval; at a centre, the axis that bends more across the cell is split.",
           "",
           "| Cell | Arc | Column | Shipped grid | Written grid | Added slews (ns) | Added loads (pF) |",
           "|---|---|---|---|---|---|---|"]
    for (cell, column, name), arc in keyed.items():
        added = {axis: ", ".join(f"{entry['value']:.7g}" for entry in arc["added"][axis]) or "none"
                 for axis, _, _ in AXES}
        out.append(f"| {short(cell)} | {name} | {column} | {len(arc['kit_index_1'])}x{len(arc['kit_index_2'])} | "
                   f"{len(arc['index_1'])}x{len(arc['index_2'])} | {added['index_1']} | {added['index_2']} |")

    points = [(cell, column, name, axis, word, unit, entry) for (cell, column, name), arc in keyed.items()
              for axis, word, unit in AXES for entry in arc["added"][axis]]
    if not points:
        return out + ["", "No point was added to any axis."]
    out += ["", "| Cell | Arc | Column | Axis | Value | Round | Reason |", "|---|---|---|---|---|---|---|"]
    for cell, column, name, axis, word, unit, entry in points:
        out.append(f"| {short(cell)} | {name} | {column} | {word} | {entry['value']:.7g} {unit} | {entry['round']} | "
                   f"{entry['reason']} |")
    return out


def check_section(keyed) -> list[str]:
    out = ["## Check between points", "",
           "The worst point is the one whose error is the largest share of its own bound.", "",
           "| Cell | Arc | Column | Checks | Misses | Worst table | Slew (ns) | Load (pF) | State | Table (ps) | "
           "ngspice (ps) | Error | Verdict |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, column, name), arc in keyed.items():
        worst = arc["between_points_worst"]
        misses = sum(1 for entry in arc["between_points"] if not entry["passes"])
        out.append(
            f"| {short(cell)} | {name} | {column} | {len(arc['between_points'])} | {misses} | {worst['table']} | "
            f"{worst['slew']:.6g} | {worst['load']:.6g} | {state_of(worst['state'])} | {worst['table_ns'] * 1e3:.2f} | "
            f"{worst['ngspice_ns'] * 1e3:.2f} | {worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%) | "
            f"{'passes' if arc['passes'] else 'MISSES'} |")
    return out


def three_state_section(keyed, proofs, columns) -> list[str]:
    """The disable bench's resistor and share, the load axis of an output with a capacitance of its
    own (design review R14), and the kit points left out of the median."""
    disabled = [(cell, column, name, arc) for (cell, column, name), arc in keyed.items()
                if arc["timing_type"] == "three_state_disable"]
    owned = [(cell, column, name, arc) for (cell, column, name), arc in keyed.items() if arc.get("load_offset_pf")]
    if not disabled and not owned:
        return []
    out = ["## Three-state outputs", "",
           "An enable run starts the output at the rail opposite to the one it is driven to. A disable run pulls it "
           "toward the opposite rail through a resistor, and the delay runs from the input's threshold crossing to "
           "the moment the output has left its driven level by a share of the swing.", "",
           "| Cell | Arc | Column | Pull resistor | Share | Worst driven level off its rail | Why |",
           "|---|---|---|---|---|---|---|"]
    for cell, column, name, arc in disabled:
        out.append(f"| {short(cell)} | {name} | {column} | {arc['pull_ohm'] / 1e3:g} kOhm | {100 * arc['share']:g}% | "
                   f"{arc['driven_offset_worst_v'] * 1e3:.0f} mV | {cell_text(arc['pull_reason'])}; "
                   f"{cell_text(arc['share_reason'])} |")
    if disabled:
        out += ["", f"Disable transitions: {cell_text(disabled[0][3]['transitions'])}."]
    out += ["", "An output with a capacitance of its own is loaded at each table point by the axis value less that "
            "capacitance, because STA adds the pin's capacitance to the net. Kit load points below it cannot be "
            "asked for, so the table starts at the capacitance itself (nothing attached) and those points are left "
            "out of the kit comparison. The check measures the first point of the A to Z table both ways and "
            "compares the difference with the table's own slope.", "",
            "| Cell | Arc | Column | Own capacitance (fF) | Kit loads left out (pF) | Check point | Delay, less own (ps) | "
            "Delay, whole value (ps) | Difference (ps) | Slope predicts (ps) | Verdict |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, column, name, arc in owned:
        below = ", ".join(f"{value:g}" for value in arc.get("below_own_pf", [])) or "none"
        check = arc.get("load_offset_check")
        if check is None:
            out.append(f"| {short(cell)} | {name} | {column} | {arc['load_offset_pf'] * 1e3:.3f} | {below} | "
                       "| | | | | |")
            continue
        out.append(f"| {short(cell)} | {name} | {column} | {arc['load_offset_pf'] * 1e3:.3f} | {below} | "
                   f"{check['slew']:g} ns, {check['load'] * 1e3:.3f} fF | {check['delay_ns'] * 1e3:.2f} | "
                   f"{check['whole_load_delay_ns'] * 1e3:.2f} | {check['difference_ns'] * 1e3:.2f} | "
                   f"{check['predicted_ns'] * 1e3:.2f} | {'passes' if check['passes'] else 'MISSES'} |")
    skipped = [(column, row) for column in columns for row in proofs[column].get("not_positive_in_kit", [])]
    if skipped:
        counts = {}
        for column, row in skipped:
            key = (column, short(row["cell"]), row["timing_type"], row["table"], row["reason"])
            counts[key] = counts.get(key, 0) + 1
        out += ["", "Kit points left out of the median:", "", "| Column | Cell | Arc kind | Table | Reason | Points |",
                "|---|---|---|---|---|---|"]
        out += [f"| {column} | {cell} | {kind} | {table} | {reason} | {count} |"
                for (column, cell, kind, table, reason), count in counts.items()]
    return out


def constraint_section(constraints, proofs, columns) -> list[str]:
    if not constraints:
        return []
    out = ["## Constraints", "",
           "Each value is found by bisection between a time that works and one that fails. Each halving is one "
           "deck that holds the current probe of every open search side by side. Values are in ps; index_1 is the "
           "related pin's transition and index_2 the constrained pin's.", ""]
    for (cell, column, name), arc in constraints.items():
        out += [f"### {short(cell)} {name}, {column}", "", f"Rule: {cell_text(arc['rule'])}.", ""]
        for table, values in arc["tables"].items():
            counts = ", ".join(f"{key} {count_text(value)}" for key, value in arc["searches"][table].items())
            out += [f"{table} searches: {counts}.", ""]
            if arc["index_2"] is None:
                out += [f"{table}:", "", "| " + " | ".join(f"{value:g} ns" for value in arc["index_1"]) + " |",
                        "|" + "---|" * len(arc["index_1"]),
                        "| " + " | ".join(f"{value * 1e3:.1f}" for value in values) + " |", ""]
                continue
            out += [f"{table}:", "", "| related \\ constrained | " + " | ".join(f"{value:g} ns" for value in arc["index_2"])
                    + " |", "|---|" + "---|" * len(arc["index_2"])]
            out += [f"| {related:g} ns | " + " | ".join(f"{value * 1e3:.1f}" for value in row) + " |"
                    for related, row in zip(arc["index_1"], values)]
            out.append("")
    rows = [(column, row) for column in columns for row in proofs[column].get("constraints", [])]
    if rows:
        out += ["Against the kit's constraint tables (not part of the median, because a constraint can be zero or "
                "negative):", "", "| Column | Cell | Pin | Kind | Table | Related (ns) | Constrained (ns) | Kit (ps) | "
                "Ours (ps) | Difference (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
        for column, row in rows:
            constrained = "" if row["constrained_ns"] is None else f"{row['constrained_ns']:g}"
            out.append(f"| {column} | {short(row['cell'])} | {row['constrained']} | {row['timing_type']} | {row['table']} | "
                       f"{row['related_ns']:g} | {constrained} | {row['kit_ns'] * 1e3:.1f} | {row['ours_ns'] * 1e3:.1f} | "
                       f"{row['difference_ps']:+.1f} |")
    return out


def tally_section(results) -> list[str]:
    out = ["## Run tally", "",
           "Seconds are the wall time of the make run that wrote each result, which may have read every deck from "
           "the cache. ngspice CPU is the time that each deck's own run took when its cache entry was made, so it "
           "is the simulation cost behind the tables however warm the cache was.", "",
           "| Cell | Column | " + " | ".join(title for _, title in TALLY) + " |",
           "|---|---|" + "---|" * len(TALLY)]
    totals = dict.fromkeys((key for key, _ in TALLY), 0)
    for result in sorted(results, key=lambda result: (result["cell"], result["column"])):
        values = []
        for key, _ in TALLY:
            value = result["tally"][key]
            totals[key] += value
            values.append(count_text(value))
        out.append(f"| {short(result['cell'])} | {result['column']} | " + " | ".join(values) + " |")
    out.append("| all | both | " + " | ".join(count_text(totals[key]) for key, _ in TALLY) + " |")
    return out


def signoff_section(columns, signoffs) -> list[str]:
    out = ["## Signoff arcs figures", "",
           "signoff simulates each written table again with the kit's whole model library at one grid point and "
           "one point between grid points, and compares the kit median. These are its items, as its report.json "
           "gives them."]
    for column in columns:
        path, found = signoffs[column]
        out += ["", f"### {column}", "", f"Read from {path}: arcs {found['arcs']['status']}, reference "
                f"{found['reference']['status']}.", "",
                "| Item | Status | Table (ps) | ngspice (ps) | Error |", "|---|---|---|---|---|"]
        for item in found["arcs"]["items"]:
            table, simulated = item.get("table_ps"), item.get("ngspice_ps")
            if isinstance(simulated, list):
                simulated = max(simulated) if simulated else None
            error = (f"{100 * (table - simulated) / simulated:+.2f}%"
                     if isinstance(table, (int, float)) and isinstance(simulated, (int, float)) and simulated else "")
            out.append(f"| {cell_text(item['name'])} | {item['status']} | "
                       f"{'' if table is None else f'{table:.2f}'} | "
                       f"{'' if simulated is None else f'{simulated:.2f}'} | {error} |")
        out += [""] + [f"Reference {item['name']}: {item['status']}, {cell_text(item['text'])}."
                       for item in found["reference"]["items"]]
        out += [f"Note: {cell_text(note)}." for note in found["arcs"]["notes"]]
    return out


def render(results: list[dict], proofs: dict, signoffs: dict) -> str:
    """proofs are the timing kit proofs and signoffs the (path, figures) of signoff's report, each by column."""
    if not results:
        raise ReportError("no arc result to report")
    corners = {result["corner"] for result in results}
    if len(corners) != 1:
        raise ReportError(f"arc results of several corners: {sorted(corners)}")
    corner = corners.pop()
    columns = sorted({result["column"] for result in results})
    for name, given in (("timing kit proofs", proofs), ("signoff reports", signoffs)):
        if sorted(given) != columns:
            raise ReportError(f"{name} of columns {sorted(given)} for arc results of {columns}")
    for column in columns:
        if proofs[column].get("corner") != corner:
            raise ReportError(f"the {column} kit proof is of corner {proofs[column].get('corner')}, not {corner}")

    keyed, constraints = {}, {}
    for result in sorted(results, key=lambda result: (result["cell"], result["column"])):
        for arc in result["arcs"]:
            if arc.get("output") is None:
                constraints[(result["cell"], result["column"], arc_text(arc))] = arc
                continue
            key = (result["cell"], result["column"], arc_text(arc))
            if key in keyed:
                raise ReportError(f"{short(key[0])} {key[2]} ({key[1]}) is given twice")
            keyed[key] = arc

    thresholds = threshold_words(results)
    decks = sum(result["tally"]["decks"] for result in results)
    runs = sum(result["tally"]["ngspice_runs"] for result in results)
    seconds = sum(result["tally"]["seconds"] for result in results)
    cpu = sum(result["tally"]["ngspice_cpu_s"] for result in results)
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = [
        f"# Delay and transition tables at {corner}",
        "",
        f"Generated by `python -m pincouple timingreport` on {stamp} from the arc runs of {len(results)} cell and "
        f"column pairs ({decks} decks, {runs} ngspice runs in the make runs that wrote them, {seconds:.1f} s of their wall time, "
        f"{cpu:.1f} s of ngspice CPU behind the tables), the timing kit proofs "
        f"build/proof/COLUMN/{corner}/timing.json and signoff's report.json of each column. Do not edit.",
        "",
        "Every combinational timing group has cell_rise, cell_fall, rise_transition and fall_transition tables. index_1 is "
        "the input transition in ns and index_2 the total output load in pF, and the tables are written in ns. "
        f"Delays run from the input's {thresholds['input']} crossing to the output's {thresholds['output']} "
        f"crossing, and transitions between the {thresholds['lower']} and {thresholds['upper']} points of the "
        "output, as the shipped header gives them. Times below are in ps where that reads more easily.",
        "",
    ]
    out += kit_section(columns, proofs, results) + [""]
    out += departure_section(columns, proofs) + [""]
    unwritten = [(result["cell"], result["column"], arc) for result in sorted(results, key=lambda result: (result["cell"], result["column"]))
                 for arc in result.get("unwritten", [])]
    out += state_section(keyed, unwritten) + [""]
    out += grid_section(keyed) + [""]
    out += check_section(keyed) + [""]
    out += three_state_section(keyed, proofs, columns) + [""]
    out += constraint_section(constraints, proofs, columns) + [""]
    out += tally_section(results) + [""]
    out += signoff_section(columns, signoffs)
    return "\n".join(out) + "\n"


def read_report_input(path: Path, what: str) -> dict:
    return read_json(path, ReportError, what, f"{what} {path}")


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple timingreport")
    parser.add_argument("results", type=Path, nargs="+")
    parser.add_argument("--proof", type=Path, action="append", required=True)
    parser.add_argument("--signoff", type=Path, action="append", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        results = [read_report_input(path, "arc result") for path in options.results]
        for path, result in zip(options.results, results):
            if not characterised(result):
                raise ReportError(f"{path}: the report needs every cell characterised, and make test skipped "
                                  "this one (make lib characterises it)")
        proofs, signoffs = {}, {}
        for path in options.proof:
            proof = read_report_input(path, "timing kit proof")
            if proof.get("column") in proofs:
                raise ReportError(f"two timing kit proofs of column {proof['column']}")
            proofs[proof.get("column")] = proof
        for path in options.signoff:
            column, found = read_signoff(path)
            if column in signoffs:
                raise ReportError(f"two signoff reports of column {column}")
            signoffs[column] = (path, found)
        text = render(results, proofs, signoffs)
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        print(f"timingreport: garbled input, {type(error).__name__} {error}", file=sys.stderr)
        return 1
    except (ReportError, kit.KitError, ValueError) as error:
        print(f"timingreport: {error}", file=sys.stderr)
        return 1
    write_text(options.out, text)
    return 0
