"""Delay and transition tables of every combinational arc of a cell: state ranking, grid, and the
check between grid points that adds axis points where interpolation misses."""

import argparse
import json
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pincouple import cells, kit
from pincouple.pincap.method import EDGES, MeasurementError
from pincouple.spice import runner
from pincouple.timing import arcs as arc_rules
from pincouple.timing import bench as benches
from pincouple.timing.kittables import kit_axes

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
ERROR_PCT = 5.0
ERROR_PS = 2.0
REFINE_ROUNDS = 4
CORNERS = benches.CORNERS


class CharacterisationError(MeasurementError):
    pass


@dataclass(frozen=True)
class Candidate:
    """A side state and the input edge that moves the output in the wanted direction."""

    state: tuple[tuple[str, int], ...]
    edge: str

    @property
    def text(self) -> str:
        state = " ".join(f"{name}={value}" for name, value in self.state) or "none"
        return f"{self.edge} [{state}]"


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def candidates(cell: cells.Cell, pin: str, output: str) -> dict[str, list[Candidate]]:
    """Output edge -> every (state, input edge) that makes it."""
    found = {"rise": [], "fall": []}
    for state in arc_rules.sensitising_states(cell, pin, output):
        side = tuple(sorted(state.side.items()))
        for edge in EDGES:
            out = state.edge if edge == "rise" else flip(state.edge)
            found[out].append(Candidate(side, edge))
    return found


def five_points(index_1, index_2) -> list[tuple[int, int]]:
    last_1, last_2 = len(index_1) - 1, len(index_2) - 1
    return [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2), (last_1 // 2, last_2 // 2)]


def slowest(delays: dict[Candidate, float]) -> Candidate:
    """The candidate with the largest delay; a tie keeps the first in candidate order."""
    if not delays:
        raise CharacterisationError("no candidate to rank")
    best = None
    for candidate, delay in delays.items():
        if best is None or delay > delays[best]:
            best = candidate
    return best


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear in the axis values, as STA reads an NLDM table; outside the axes is an error."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size):
        raise CharacterisationError(f"table of shape {values.shape} for axes of {index_1.size} and {index_2.size}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CharacterisationError(f"({x:g}, {y:g}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, index_1.size - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def within(table_value: float, simulated: float) -> bool:
    """The specification's bound: 5% of the simulated value or 2 ps, whichever is larger (times in ns)."""
    return abs(table_value - simulated) * 1e3 <= bound_ps(simulated)


def bound_ps(simulated: float) -> float:
    return max(ERROR_PCT / 100 * abs(simulated) * 1e3, ERROR_PS)


def error_figures(table_value: float, simulated: float) -> dict:
    difference = table_value - simulated
    return {
        "error_ps": difference * 1e3,
        "error_pct": 100 * difference / simulated if simulated else float("inf"),
        "passes": within(table_value, simulated),
    }


def midpoint_error(axis, values_along, k: int) -> float:
    """Estimated interpolation error at the middle of interval k along one axis, from the quadratic
    through three neighbouring grid values."""
    axis = np.asarray(axis, float)
    first = min(max(k - 1, 0), axis.size - 3) if axis.size >= 3 else None
    if first is None:
        return 0.0
    xs, ys = axis[first:first + 3], np.asarray(values_along, float)[first:first + 3]
    coefficients = np.polyfit(xs, ys, 2)
    middle = (axis[k] + axis[k + 1]) / 2
    linear = (values_along[k] + values_along[k + 1]) / 2
    return abs(np.polyval(coefficients, middle) - linear)


class ArcRun:
    """Measurements of one arc: every simulated point is kept and reused by later steps."""

    def __init__(self, bench, arc, cache, workers, tally):
        self.bench = bench
        self.arc = arc
        self.cache = cache
        self.workers = workers
        self.tally = tally
        self.found: dict[benches.Point, benches.Timing] = {}

    def point(self, candidate: Candidate, slew: float, load: float) -> benches.Point:
        return benches.Point(self.arc.related_pin, self.arc.output, candidate.edge, candidate.state,
                             float(slew), float(load))

    def settle_estimate(self, point: benches.Point) -> float:
        """Linear in the load through what this arc's runs needed so far, with a margin."""
        known = [(other.load_pf, timing.settle_s) for other, timing in self.found.items()
                 if (other.edge, other.state) == (point.edge, point.state)]
        if len(known) < 2 or len({load for load, _ in known}) < 2:
            return benches.first_settle(point)
        loads = np.array([load for load, _ in known])
        settles = np.array([settle for _, settle in known])
        slope, offset = np.polyfit(loads, settles, 1)
        guess = offset + slope * point.load_pf
        nearest = settles[np.argmin(np.abs(loads - point.load_pf))]
        return max(benches.SETTLE_MARGIN * max(guess, nearest), benches.SETTLE_FLOOR_S)

    def measure(self, points: list[benches.Point]) -> None:
        waiting = [point for point in dict.fromkeys(points) if point not in self.found]
        if not waiting:
            return
        settle = {point: self.settle_estimate(point) for point in waiting}
        self.found.update(benches.run_points(self.bench, waiting, self.cache, self.workers, self.tally, settle))

    def timing(self, candidate, slew, load) -> benches.Timing:
        return self.found[self.point(candidate, slew, load)]


def worst_at(run: ArcRun, chosen: list[Candidate], slew: float, load: float) -> tuple[Candidate, benches.Timing]:
    delays = {candidate: run.timing(candidate, slew, load).delay_ns for candidate in chosen}
    candidate = slowest(delays)
    return candidate, run.timing(candidate, slew, load)


def tables_for(run, chosen, index_1, index_2):
    delay = np.zeros((len(index_1), len(index_2)))
    transition = np.zeros_like(delay)
    source = [[None] * len(index_2) for _ in index_1]
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            candidate, timing = worst_at(run, chosen, slew, load)
            delay[i, j], transition[i, j] = timing.delay_ns, timing.transition_ns
            source[i][j] = candidate.text
    return delay, transition, source


def characterise_arc(bench, arc, index_1, index_2, cache, workers, tally) -> dict:
    cell = bench.cell
    run = ArcRun(bench, arc, cache, workers, tally)
    by_edge = candidates(cell, arc.related_pin, arc.output)
    index_1, index_2 = list(index_1), list(index_2)
    kit_1, kit_2 = list(index_1), list(index_2)

    # rank side states at the four corners and the centre
    ranking, chosen = {}, {}
    for out_edge, members in by_edge.items():
        if not members:
            raise CharacterisationError(f"{kit.short_name(cell.name)} {arc.related_pin} to {arc.output}: "
                                        f"no state makes a {out_edge} output")
        if len(members) == 1:
            chosen[out_edge] = members
            ranking[out_edge] = []
            continue
        corners = five_points(index_1, index_2)
        run.measure([run.point(member, index_1[i], index_2[j]) for member in members for i, j in corners])
        rows, winners = [], []
        for i, j in corners:
            delays = {member: run.timing(member, index_1[i], index_2[j]).delay_ns for member in members}
            winner = slowest(delays)
            winners.append(winner)
            rows.append({"slew": index_1[i], "load": index_2[j], "slowest": winner.text,
                         "delays_ns": {member.text: delay for member, delay in delays.items()}})
        chosen[out_edge] = [member for member in members if member in winners]
        ranking[out_edge] = rows

    # grid, then the check between points with axis points added where it misses
    added = {"index_1": [], "index_2": []}
    for round_number in range(REFINE_ROUNDS + 1):
        run.measure([run.point(member, slew, load) for out_edge in chosen for member in chosen[out_edge]
                     for slew in index_1 for load in index_2])
        tables = {out_edge: tables_for(run, chosen[out_edge], index_1, index_2) for out_edge in chosen}
        centres = [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, i, j)
                   for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
        run.measure([run.point(member, slew, load) for out_edge in chosen for member in chosen[out_edge]
                     for slew, load, _, _ in centres])
        checks, misses = [], []
        for out_edge, (delay, transition, _) in tables.items():
            for slew, load, i, j in centres:
                candidate, timing = worst_at(run, chosen[out_edge], slew, load)
                for table, values, simulated in ((TABLES[out_edge][0], delay, timing.delay_ns),
                                                 (TABLES[out_edge][1], transition, timing.transition_ns)):
                    table_value = interpolate(index_1, index_2, values, slew, load)
                    entry = {"table": table, "slew": slew, "load": load, "state": candidate.text,
                             "table_ns": table_value, "ngspice_ns": simulated,
                             **error_figures(table_value, simulated)}
                    checks.append(entry)
                    if not entry["passes"]:
                        misses.append((i, j, values))
        if not misses or round_number == REFINE_ROUNDS:
            break

        # split the axis whose own grid values bend more across the failing interval
        new_1, new_2 = set(), set()
        for i, j, values in misses:
            along_slew = midpoint_error(index_1, values[:, j], i)
            along_load = midpoint_error(index_2, values[i, :], j)
            if along_slew >= along_load:
                new_1.add((index_1[i] + index_1[i + 1]) / 2)
            else:
                new_2.add((index_2[j] + index_2[j + 1]) / 2)
        for value in sorted(new_1):
            added["index_1"].append({"value": value, "round": round_number + 1,
                                     "reason": "interpolation between input slews missed at the interval's centre"})
        for value in sorted(new_2):
            added["index_2"].append({"value": value, "round": round_number + 1,
                                     "reason": "interpolation between loads missed at the interval's centre"})
        index_1 = sorted(set(index_1) | new_1)
        index_2 = sorted(set(index_2) | new_2)

    worst = max(checks, key=lambda entry: abs(entry["error_ps"]) / bound_ps(entry["ngspice_ns"]))
    result = {
        "related_pin": arc.related_pin,
        "output": arc.output,
        "timing_sense": arc.timing_sense,
        "timing_type": arc.timing_type,
        "kit_index_1": kit_1,
        "kit_index_2": kit_2,
        "index_1": index_1,
        "index_2": index_2,
        "added": added,
        "candidates": {edge: [member.text for member in members] for edge, members in by_edge.items()},
        "ranking": ranking,
        "chosen": {edge: [member.text for member in members] for edge, members in chosen.items()},
        "tables": {},
        "source": {},
        "between_points": checks,
        "between_points_worst": worst,
        "passes": all(entry["passes"] for entry in checks),
    }
    for out_edge, (delay, transition, source) in tables.items():
        result["tables"][TABLES[out_edge][0]] = delay.tolist()
        result["tables"][TABLES[out_edge][1]] = transition.tolist()
        result["source"][out_edge] = source
    return result


def axes_of(cell: cells.Cell, arc, corner: str) -> tuple[list, list]:
    """The shipped table's axes for the arc; the four tables must share them."""
    found = {table: kit_axes(cell.name, arc.related_pin, arc.output, table, timing_type=arc.timing_type,
                             corner=CORNERS[corner]["liberty"])
             for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    if len(set(found.values())) != 1:
        raise CharacterisationError(f"{kit.short_name(cell.name)} {arc.related_pin} to {arc.output}: the shipped "
                                    "tables of this arc have different axes")
    index_1, index_2 = next(iter(found.values()))
    return list(index_1), list(index_2)


def characterise_cell(cell_name, column, corner, netlist_dir, models, cache, workers=None) -> dict:
    started = clock.time()
    bench = benches.bench_for(cell_name, column, corner, netlist_dir, models)
    header = kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
    if header.time_unit_seconds != 1e-9 or header.cap_unit_farads != 1e-12:
        raise CharacterisationError(f"tables are kept in ns and pF, the header gives {header.time_unit} and "
                                    f"{header.capacitive_load_unit}")
    arcs = arc_rules.derive_arcs(bench.cell)
    unbuilt = [arc for arc in arcs if arc.timing_type != "combinational"]
    if unbuilt:
        raise CharacterisationError(f"{kit.short_name(bench.cell.name)}: {unbuilt[0].timing_type} arcs are not built")
    tally = {"decks": 0, "ngspice_runs": 0, "instances": 0, "instance_steps": 0, "largest_raw_bytes": 0,
             "ngspice_cpu_s": 0.0, "decks_without_cpu": 0}
    results = []
    for arc in arcs:
        index_1, index_2 = axes_of(bench.cell, arc, corner)
        results.append(characterise_arc(bench, arc, index_1, index_2, cache, workers, tally))
    return {
        "generator": "python -m pincouple arcs",
        "cell": bench.cell.name,
        "column": column,
        "corner": corner,
        "vdd": bench.vdd,
        "temp": bench.temp,
        "thresholds": bench.thresholds,
        "time_unit": header.time_unit,
        "load_unit": "pf",
        "step_rule": f"a {benches.STEPS_PER_RAMP}th of the input ramp, at most {benches.MAX_STEP_S * 1e12:g} ps",
        "arcs": results,
        "tally": dict(tally, seconds=round(clock.time() - started, 1)),
    }


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple arcs")
    parser.add_argument("cell")
    parser.add_argument("--column", required=True, choices=("extracted", "plain"))
    parser.add_argument("--corner", default="tt", choices=tuple(CORNERS))
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"))
    parser.add_argument("--models", type=Path, required=True)
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=None)
    options = parser.parse_args(argv)
    try:
        result = characterise_cell(options.cell, options.column, options.corner, options.netlists, options.models,
                                   options.cache, options.jobs)
    except (MeasurementError, runner.SimulationError, kit.KitError, KeyError, ValueError) as error:
        print(f"arcs: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    temporary = options.out.with_suffix(".part")
    temporary.write_text(json.dumps(result, indent=1) + "\n")
    temporary.rename(options.out)
    tally = result["tally"]
    for arc in result["arcs"]:
        worst = arc["between_points_worst"]
        print(f"{kit.short_name(result['cell'])} {options.column} {arc['related_pin']} to {arc['output']}: "
              f"{len(arc['index_1'])}x{len(arc['index_2'])} grid, worst between points {worst['table']} "
              f"{worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%), {'passes' if arc['passes'] else 'MISSES'}")
    print(f"{kit.short_name(result['cell'])} {options.column}: {tally['instances']} instances in {tally['decks']} decks, "
          f"{tally['ngspice_runs']} ngspice runs, {tally['instance_steps']} instance-steps, {tally['seconds']} s, "
          f"ngspice CPU behind the tables {tally['ngspice_cpu_s']:.1f} s"
          + (f" ({tally['decks_without_cpu']} decks without a record)" if tally["decks_without_cpu"] else ""))
    return 0
